import numpy as np
import pytest

from habqdll import lockcheck
from habqdll.measure import MeasureError

T = 312.5e-12
UPDATE = 16 * T


def run(codes, errors_by_update):
    update_times = np.arange(len(codes)) * UPDATE
    cycle_times = np.arange(len(codes) * 16) * T
    errors = np.repeat(errors_by_update, 16)
    return lockcheck.lock_figures(update_times, codes, cycle_times, errors)


def test_settling_run_locks():
    codes = [100 - k for k in range(12)] + [88, 89, 88, 87, 88] * 5
    errors = [(12 - k) * 1e-12 for k in range(12)] + [0.3e-12, -0.2e-12, 0.1e-12, -0.4e-12, 0.2e-12] * 5
    figures = run(codes, errors)
    assert figures["locked"] == 1
    assert figures["code"] == 88
    assert figures["tap_error"] == pytest.approx(np.mean(errors[-16:]), abs=0.02e-12)
    # first update from which codes stay within 2 of 88 and errors within 2 ps
    assert figures["settled_at"] == pytest.approx(10 * UPDATE)


def test_late_code_excursion_breaks_lock():
    codes = [88] * 30 + [91] + [88] * 5
    assert run(codes, [0.0] * 36)["locked"] == 0


def test_tap_error_beyond_limit_breaks_lock_either_sign():
    codes = [88] * 36
    assert run(codes, [0.0] * 30 + [2.5e-12] + [0.0] * 5)["locked"] == 0
    assert run(codes, [0.0] * 30 + [-2.5e-12] + [0.0] * 5)["locked"] == 0
    assert run(codes, [0.0] * 30 + [1.9e-12] + [0.0] * 5)["locked"] == 1


def test_too_short_or_mismatched_fails():
    with pytest.raises(MeasureError):
        run([88] * 10, [0.0] * 10)
    with pytest.raises(MeasureError):
        lockcheck.lock_figures([0, 1, 2], [1, 2], [0.0], [0.0])


def test_bits_to_codes_order():
    # bit 0 high, bit 2 high: code 5; then bit 1 only: code 2
    levels = [[0.7, 0.0], [0.0, 0.7], [0.7, 0.0]]
    assert list(lockcheck.bits_to_codes(levels, 0.35)) == [5, 2]


def test_tap_errors_known_delay():
    t = np.arange(0, 20 * T, 0.5e-12)
    def clock(delay):
        phase = np.mod(t - delay, T)
        return 0.5 * (np.clip(phase / 10e-12, 0, 1) - np.clip((phase - T / 2) / 10e-12, 0, 1))
    times, errors = lockcheck.tap_errors(t, clock(5e-12), clock(5e-12 + 80e-12), 0.25, T)
    assert errors[-1] == pytest.approx(1.875e-12, abs=0.05e-12)
    times, errors = lockcheck.tap_errors(t, clock(5e-12), clock(5e-12 + 70e-12), 0.25, T)
    assert errors[-1] == pytest.approx(-8.125e-12, abs=0.05e-12)


def test_sample_outside_record_fails():
    with pytest.raises(MeasureError):
        lockcheck.sample([0, 1], [0, 1], [2])


def eight_taps(offsets):
    t = np.arange(0, 30 * T, 0.5e-12)
    def clock(delay):
        phase = np.mod(t - delay, T)
        return 0.5 * (np.clip(phase / 10e-12, 0, 1) - np.clip((phase - T / 2) / 10e-12, 0, 1))
    return t, [clock(10e-12 + k * T / 8 + offsets[k]) for k in range(8)]


def test_tap_spacings_even_line():
    t, taps = eight_taps([0.0] * 8)
    spacings = lockcheck.tap_spacings(t, taps, 0.25, T)
    assert spacings == pytest.approx([T / 8] * 8, abs=0.05e-12)


def test_tap_spacings_see_a_late_tap_on_both_sides():
    offsets = [0.0] * 8
    offsets[3] = 3e-12
    t, taps = eight_taps(offsets)
    spacings = lockcheck.tap_spacings(t, taps, 0.25, T)
    assert spacings[2] == pytest.approx(T / 8 + 3e-12, abs=0.05e-12)
    assert spacings[3] == pytest.approx(T / 8 - 3e-12, abs=0.05e-12)
    falling = lockcheck.tap_spacings(t, taps, 0.25, T, edge="fall")
    assert falling[2] == pytest.approx(T / 8 + 3e-12, abs=0.05e-12)


def test_tap_spacings_reject_a_missing_tap():
    t, taps = eight_taps([0.0] * 8)
    taps[5] = np.zeros_like(t)
    with pytest.raises(MeasureError):
        lockcheck.tap_spacings(t, taps, 0.25, T)
