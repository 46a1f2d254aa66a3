import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import rx  # noqa: E402
from habqdll.measure import MeasureError  # noqa: E402

PERIOD = 312.5e-12


def square(high_fraction, cycles=8):
    rises = np.arange(cycles) * PERIOD
    return rises, rises[:-1] + high_fraction * PERIOD


def test_duty_error_sign_and_size():
    assert rx.duty_error_pct(*square(0.55)) == pytest.approx(5.0, abs=1e-9)
    assert rx.duty_error_pct(*square(0.45)) == pytest.approx(-5.0, abs=1e-9)
    assert rx.duty_error_pct(*square(0.5)) == pytest.approx(0.0, abs=1e-9)


def test_duty_error_rejects_missing_edges():
    rises, falls = square(0.5)
    with pytest.raises(MeasureError):
        rx.duty_error_pct(rises, np.delete(falls, 3))
    with pytest.raises(MeasureError):
        rx.duty_error_pct(rises[:1], falls)
    with pytest.raises(MeasureError):
        rx.duty_error_pct(rises, [])


def test_skew_sign_in_both_orders():
    base = np.arange(6) * PERIOD
    assert rx.skew(base + 1e-12, base, PERIOD) == pytest.approx(1e-12, rel=1e-6)
    assert rx.skew(base, base + 1e-12, PERIOD) == pytest.approx(-1e-12, rel=1e-6)
    assert rx.skew(base + 2e-12, base, PERIOD) == pytest.approx(2e-12, rel=1e-6)


def test_skew_rejects_unpaired_or_empty():
    base = np.arange(6) * PERIOD
    with pytest.raises(MeasureError):
        rx.skew(base + PERIOD / 2, base, PERIOD)
    with pytest.raises(MeasureError):
        rx.skew([], base, PERIOD)


def steps_signal(first_change, second_change):
    times = np.arange(30) * 1e-9
    values = np.full(times.size, 10.0)
    values[10:] += first_change
    values[20:] += second_change
    return times, values


def test_worst_step_change_picks_the_larger_in_both_orders():
    steps = [(9.5e-9, 10.0), (19.5e-9, -10.0)]
    times, values = steps_signal(0.5, -1.5)
    assert rx.worst_step_change(times, values, steps, 5e-9) == pytest.approx(0.15)
    times, values = steps_signal(1.5, -0.5)
    assert rx.worst_step_change(times, values, steps, 5e-9) == pytest.approx(0.15)
    times, values = steps_signal(0.5, -0.2)
    assert rx.worst_step_change(times, values, steps, 5e-9) == pytest.approx(0.05)


def test_worst_step_change_rejects_bad_input():
    times, values = steps_signal(0.5, -0.5)
    with pytest.raises(MeasureError):
        rx.worst_step_change(times, values, [(1.5e-9, 10.0)], 5e-9)
    with pytest.raises(MeasureError):
        rx.worst_step_change(times, values, [(9.5e-9, 0.0)], 5e-9)
    with pytest.raises(MeasureError):
        rx.worst_step_change(times, values[:-1], [(9.5e-9, 10.0)], 5e-9)
