import math

import pytest

from benches import guard
from habqdll.measure import MeasureError


def test_vote_margin_is_the_level_less_the_test_mode_mean():
    assert guard.vote_margin(-2.33, (-3.0, -2.0)) == pytest.approx(0.17)
    assert guard.vote_margin(-2.33, (-2.0, -3.0)) == pytest.approx(0.17)
    assert guard.vote_margin(1.0, (4.0, 0.0)) == pytest.approx(-1.0)


@pytest.mark.parametrize("levels", [(1.0,), (1.0, math.nan), (1.0, 2.0, 3.0)])
def test_vote_margin_refuses_a_missing_or_garbled_test_mode(levels):
    with pytest.raises(MeasureError):
        guard.vote_margin(0.0, levels)


def test_path_slope_falls_as_the_tap_moves_late():
    assert guard.path_slope((60.0, 3.0), (62.0, -9.0)) == pytest.approx(-6.0)
    assert guard.path_slope((62.0, -9.0), (60.0, 3.0)) == pytest.approx(-6.0)
    with pytest.raises(MeasureError):
        guard.path_slope((60.0, -9.0), (62.0, 3.0))
    with pytest.raises(MeasureError):
        guard.path_slope((60.0, 3.0), (60.0, -9.0))


def test_margin_is_early_of_the_null_at_the_fast_guard_and_late_at_the_slow_one():
    # 3 mV above the threshold at 6 mV/ps: the null lies 0.5 ps later than the tap
    assert guard.margin_ps("fast", 3.0, -6.0) == pytest.approx(0.5)
    assert guard.margin_ps("slow", 3.0, -6.0) == pytest.approx(-0.5)
    assert guard.margin_ps("fast", -3.0, -3.0) == pytest.approx(-1.0)
    with pytest.raises(MeasureError):
        guard.margin_ps("middle", 3.0, -6.0)


def test_a_later_null_helps_the_fast_guard_and_hurts_the_slow_one():
    shifts = {1: 0.4, 2: -1.5}
    assert guard.draw_margins("fast", 1.0, shifts) == pytest.approx({1: 1.4, 2: -0.5})
    assert guard.draw_margins("slow", 1.0, shifts) == pytest.approx({1: 0.6, 2: 2.5})
    with pytest.raises(MeasureError):
        guard.draw_margins("middle", 1.0, shifts)


def test_wrong_votes_count_the_rounding_allowance_as_undecided():
    assert guard.wrong_votes([1.0, 0.1, -0.3], 0.16) == 2
    assert guard.wrong_votes([-0.3, 0.1, 1.0], 0.16) == 2
    assert guard.wrong_votes([1.0, 0.2], 0.16) == 0
    assert guard.wrong_votes([0.16], 0.16) == 1


@pytest.mark.parametrize("margins", [[], [1.0, math.nan], [math.inf]])
def test_wrong_votes_refuse_missing_or_garbled_margins(margins):
    with pytest.raises(MeasureError):
        guard.wrong_votes(margins, 0.1)


def test_wrong_votes_refuse_a_negative_allowance():
    with pytest.raises(MeasureError):
        guard.wrong_votes([1.0], -0.1)


def test_guard_runs_read_the_slope_toward_the_middle_of_the_range():
    fast = guard.guard_jobs(0, 121)
    slow = guard.guard_jobs(2, 6)
    assert fast[:2] == [("normal", 0, 121), ("normal", 0, 117)]
    assert slow[:2] == [("normal", 2, 6), ("normal", 2, 10)]
    assert fast[2:] == slow[2:] == [("offset", 0, 121), ("offset_swap", 0, 121)]


def test_runs_end_a_whole_number_of_periods_after_the_stop():
    for frequency in (2.5e9, 4.0e9):
        period = 1 / frequency
        stop = guard.run_stop(period)
        assert stop >= guard.STOP
        assert stop - guard.STOP < period
        assert abs(stop / period - round(stop / period)) < 1e-9
