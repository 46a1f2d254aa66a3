import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import comparator  # noqa: E402
from habqdll.measure import MeasureError  # noqa: E402

VDD = 0.7
PERIOD = 5e-9


def clock_and_q(decisions, resolve=80e-12, glitch=None):
    """Clock falling at 1 ns + k * PERIOD and a Q that settles resolve after each falling edge."""
    t = np.arange(0, 1e-9 + (len(decisions) + 1) * PERIOD, 2e-12)
    phase = np.mod(t - 1e-9, PERIOD)
    clock = np.where((t < 1e-9) | (phase >= PERIOD / 2), VDD, 0.0)
    q = np.zeros_like(t)
    level = 0.0
    for k, bit in enumerate(decisions):
        begin = 1e-9 + k * PERIOD
        target = VDD * bit
        ramp = np.clip((t - begin - resolve + 10e-12) / 20e-12, 0, 1)
        inside = t >= begin
        q[inside] = level + (target - level) * ramp[inside]
        level = target
    if glitch is not None:
        q[(t > glitch) & (t < glitch + 40e-12)] = 0.5 * VDD
    return t, q, clock


def test_held_decisions_reads_each_update_and_its_resolve_time():
    pattern = [1, 0, 1, 1, 0]
    t, q, clock = clock_and_q(pattern, resolve=80e-12)
    decisions, resolve = comparator.held_decisions(t, q, clock, VDD, PERIOD / 2)
    assert list(decisions) == pattern[:len(decisions)]
    assert len(decisions) == len(pattern)
    assert np.max(resolve) == pytest.approx(80e-12, abs=3e-12)
    assert resolve.size == 4


def test_held_decisions_fails_on_a_reset_level_at_the_rising_edge():
    # Q dips toward the reset level during the reset phase of the third update
    t, q, clock = clock_and_q([1, 0, 1, 0], glitch=1e-9 + 2 * PERIOD + 3e-9)
    with pytest.raises(MeasureError):
        comparator.held_decisions(t, q, clock, VDD, PERIOD / 2)


def test_held_decisions_passes_the_same_waveform_without_the_dip():
    t, q, clock = clock_and_q([1, 0, 1, 0])
    decisions, _ = comparator.held_decisions(t, q, clock, VDD, PERIOD / 2)
    assert list(decisions) == [1, 0, 1, 0]


def test_held_decisions_fails_on_slow_resolution():
    t, q, clock = clock_and_q([1, 0, 1], resolve=3e-9)
    with pytest.raises(MeasureError):
        comparator.held_decisions(t, q, clock, VDD, PERIOD / 2)


def test_held_decisions_fails_without_clock_edges():
    t = np.linspace(0, 10e-9, 100)
    with pytest.raises(MeasureError):
        comparator.held_decisions(t, np.zeros_like(t), np.full_like(t, VDD), VDD, PERIOD / 2)


def test_bisect_step_moves_the_right_end():
    assert comparator.bisect_step(-0.1, 0.1, 1) == (-0.1, 0.0)
    assert comparator.bisect_step(-0.1, 0.1, 0) == (0.0, 0.1)
    low, high = -0.1, 0.1
    threshold = 0.0123
    for _ in range(20):
        low, high = comparator.bisect_step(low, high, int(0.5 * (low + high) > threshold))
    assert 0.5 * (low + high) == pytest.approx(threshold, abs=1e-6)


def test_bisect_step_rejects_garbled_input():
    with pytest.raises(MeasureError):
        comparator.bisect_step(0.1, -0.1, 1)
    with pytest.raises(MeasureError):
        comparator.bisect_step(-0.1, 0.1, 0.5)


def test_logic_levels_rejects_a_middle_level():
    assert list(comparator.logic_levels([0.01, 0.69], VDD)) == [0, 1]
    with pytest.raises(MeasureError):
        comparator.logic_levels([0.01, 0.35], VDD)
    with pytest.raises(MeasureError):
        comparator.logic_levels([], VDD)


def test_trim_levels_are_offset_binary():
    assert comparator.trim_levels(64) == [0, 0, 0, 0, 0, 0, 1]
    assert comparator.trim_levels(0) == [0] * 7
    assert comparator.trim_levels(127) == [1] * 7
    assert comparator.trim_levels(65) == [1, 0, 0, 0, 0, 0, 1]
    with pytest.raises(ValueError):
        comparator.trim_levels(128)


def test_trim_monotonic_catches_a_carry_that_goes_the_wrong_way():
    falling = {code: 0.1 - 1.5e-3 * code for code in comparator.TRIM_CODES}
    assert comparator.trim_monotonic(falling)
    wrong = dict(falling)
    wrong[64] = falling[63] + 1.25e-3
    assert not comparator.trim_monotonic(wrong)
    # the order of the table must not matter
    assert not comparator.trim_monotonic(dict(reversed(list(wrong.items()))))
    assert comparator.trim_monotonic(dict(reversed(list(falling.items()))))
    with pytest.raises(MeasureError):
        comparator.trim_monotonic({64: 0.0})


def test_spice_number_reads_scale_suffixes():
    assert comparator.spice_number("2p") == pytest.approx(2e-12)
    assert comparator.spice_number("3.2e-09") == pytest.approx(3.2e-9)
    assert comparator.spice_number("1.5n") == pytest.approx(1.5e-9)
    with pytest.raises(ValueError):
        comparator.spice_number("2x")
