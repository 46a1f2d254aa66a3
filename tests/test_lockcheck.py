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


def test_tap_errors_on_falling_edges_see_a_short_high_time():
    t = np.arange(0, 20 * T, 0.5e-12)
    def clock(delay, high):
        phase = np.mod(t - delay, T)
        return 0.5 * (np.clip(phase / 10e-12, 0, 1) - np.clip((phase - high) / 10e-12, 0, 1))
    # the tap rises 80 ps after the reference and falls 74 ps after it
    reference, tap = clock(5e-12, T / 2), clock(85e-12, T / 2 - 6e-12)
    _, rise = lockcheck.tap_errors(t, reference, tap, 0.25, T)
    _, fall = lockcheck.tap_errors(t, reference, tap, 0.25, T, edge="fall")
    assert rise[-1] == pytest.approx(1.875e-12, abs=0.05e-12)
    assert fall[-1] == pytest.approx(-4.125e-12, abs=0.05e-12)
    _, swapped = lockcheck.tap_errors(t, tap, reference, 0.25, T, edge="fall", target_fraction=0.75)
    assert swapped[-1] == pytest.approx(4.125e-12, abs=0.05e-12)
    with pytest.raises(MeasureError):
        lockcheck.tap_errors(t, reference, tap, 0.25, T, edge="both")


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


def test_median_distance_of_a_dither_and_a_held_code():
    dither = [40, 41, 41, 40, 40, 41, 41, 40, 40, 41, 41, 40, 40, 41, 41, 40]
    assert lockcheck.code_median_distance([90, 70] + dither) == pytest.approx(0.5)
    assert lockcheck.code_median_distance([12] * 16) == 0.0
    # one code 2 away from a median of 12
    assert lockcheck.code_median_distance([12] * 15 + [14]) == pytest.approx(2.0)
    assert lockcheck.code_median_distance([14] + [12] * 15) == pytest.approx(2.0)
    assert lockcheck.code_median_distance([12] * 15 + [10]) == pytest.approx(2.0)


def test_median_distance_of_an_even_count_uses_both_middle_codes():
    # sorted 20 20 21 23: median 20.5, so 23 lies 2.5 away
    assert lockcheck.code_median_distance([23, 20, 21, 20], window=4) == pytest.approx(2.5)
    assert lockcheck.code_median_distance([20, 20, 21, 23], window=4) == pytest.approx(2.5)
    assert lockcheck.code_median_distance([5, 6, 7], window=3) == pytest.approx(1.0)


def test_median_distance_fails_a_walk_either_way():
    walking = [19, 19, 20, 20, 20, 21, 21, 21, 22, 22, 22, 22, 23, 23, 23, 23]
    assert lockcheck.code_median_distance(walking) == pytest.approx(2.5)
    assert lockcheck.code_median_distance(walking[::-1]) == pytest.approx(2.5)
    assert lockcheck.code_median_distance(walking) > 1


def test_median_distance_needs_enough_whole_codes():
    with pytest.raises(MeasureError):
        lockcheck.code_median_distance([40] * 15)
    with pytest.raises(MeasureError):
        lockcheck.code_median_distance([])
    with pytest.raises(MeasureError):
        lockcheck.code_median_distance([40] * 15 + [float("nan")])
    with pytest.raises(MeasureError):
        lockcheck.code_median_distance([40] * 15 + [40.5])
    with pytest.raises(MeasureError):
        lockcheck.code_median_distance([[40] * 16, [41] * 16])
    with pytest.raises(MeasureError):
        lockcheck.code_median_distance(["40"] * 15 + ["x"])


def _clocks(amplitude, delay=0.23e-9, period=312.5e-12, cycles=160, ripple=10e-9, step=1e-12):
    t = np.arange(0, cycles * period, step)
    reference = np.sin(2 * np.pi * t / period)
    shift = delay + amplitude * np.sin(2 * np.pi * t / ripple)
    output = np.sin(2 * np.pi * (t - shift) / period)
    return t, reference, output


def test_edge_jitter_of_a_known_modulation():
    for amplitude in (1e-12, 2.5e-12):
        t, reference, output = _clocks(amplitude)
        value = lockcheck.edge_jitter(t, reference, output, 0.0, 0.0, 5e-9, 45e-9, 312.5e-12, 96)
        assert value == pytest.approx(2 * amplitude, rel=0.05)


def test_edge_jitter_ignores_a_constant_delay_across_a_period():
    t, reference, output = _clocks(0.0, delay=0.31e-9)
    assert lockcheck.edge_jitter(t, reference, output, 0.0, 0.0, 5e-9, 45e-9, 312.5e-12, 96) < 0.05e-12


def test_edge_jitter_reads_rising_edges_only():
    period = 312.5e-12
    t = np.arange(0, 160 * period, 1e-12)
    reference = np.sin(2 * np.pi * t / period)
    # rising edges fixed 0.1 period after the reference's, falling edges moved by +-3 ps
    phase = (t / period - 0.1) % 1.0
    width = 0.5 + 3e-12 / period * np.sin(2 * np.pi * t / 10e-9)
    output = np.where(phase < width, 1.0, -1.0)
    value = lockcheck.edge_jitter(t, reference, output, 0.0, 0.0, 5e-9, 45e-9, period, 96)
    # grid quantisation of the square edges leaves 0.5 ps; falling edges would add 6 ps or half a period
    assert value < 1e-12


def test_edge_jitter_needs_enough_edges_and_a_window():
    t, reference, output = _clocks(1e-12)
    with pytest.raises(MeasureError):
        lockcheck.edge_jitter(t, reference, output, 0.0, 0.0, 5e-9, 10e-9, 312.5e-12, 96)
    with pytest.raises(MeasureError):
        lockcheck.edge_jitter(t, reference, output, 0.0, 0.0, 10e-9, 5e-9, 312.5e-12, 1)
    with pytest.raises(MeasureError):
        lockcheck.edge_jitter(t, reference, np.zeros_like(t) - 1, 0.0, 0.0, 5e-9, 45e-9, 312.5e-12, 96)
