import numpy as np
import pytest

from habqdll import calibration
from habqdll.calibration import CalibrationError

QUADRATURE = 78.125
GAIN = 7.4
WEIGHTS = [1.5 * 2 ** k for k in range(7)]


def table(centre=0.0):
    return calibration.thresholds(centre, WEIGHTS)


def detector(offset_mv, timing_ps):
    """Normal and swapped (level at quadrature, slope) of a detector with a dc offset and a timing offset.

    The normal null lies timing_ps late and the swapped null as far early, both moved by the offset.
    """
    normal = (offset_mv + GAIN * timing_ps, -GAIN)
    swapped = (offset_mv - GAIN * timing_ps, -GAIN)
    return normal, swapped


def test_thresholds_fall_by_one_step_a_code():
    values = table(2.0)
    assert values[64] == pytest.approx(2.0)
    assert values[65] == pytest.approx(0.5)
    assert values[63] == pytest.approx(3.5)
    assert values[0] == pytest.approx(2.0 + 64 * 1.5)
    assert np.allclose(np.diff(values), -1.5)


def test_thresholds_reject_a_weight_of_the_wrong_sign_or_count():
    with pytest.raises(CalibrationError):
        calibration.thresholds(0.0, WEIGHTS[:6])
    with pytest.raises(CalibrationError):
        calibration.thresholds(0.0, [-w for w in WEIGHTS])


def test_search_finds_the_nearest_code_and_ends_at_a_range_end_past_the_table():
    values = table()
    assert calibration.search(0.0, values) == 64
    assert calibration.search(-15.2, values) == 74
    assert calibration.search(15.2, values) == 54
    assert calibration.search(100.0, values) == 0
    assert calibration.search(-100.0, values) == 127
    with pytest.raises(CalibrationError):
        calibration.search(float("nan"), values)
    with pytest.raises(CalibrationError):
        calibration.search(0.0, values[:100])


@pytest.mark.parametrize("code, ended", [(0, True), (1, False), (64, False), (126, False), (127, True)])
def test_range_ends_are_the_first_and_last_codes(code, ended):
    assert calibration.at_range_end(code) is ended


@pytest.mark.parametrize("offset_code, flip, expected", [
    (64, 84, 54), (64, 44, 74), (60, 61, 60), (60, 62, 59), (60, 58, 61), (60, 57, 61)])
def test_swap_code_moves_away_from_the_flip_by_half(offset_code, flip, expected):
    assert calibration.swap_code(offset_code, flip) == expected


def test_swap_code_outside_the_range_fails():
    with pytest.raises(CalibrationError):
        calibration.swap_code(2, 126)


@pytest.mark.parametrize("timing", [2.0, -2.0])
def test_calibration_puts_the_null_at_quadrature_for_either_sign(timing):
    normal, swapped = detector(6.0, timing)
    row = calibration.calibrate(normal, swapped, (6.0 + 2.7, 6.0 - 2.7), table(), QUADRATURE)
    # the offset trim alone leaves the timing offset; the swap trim takes it out
    assert row["offset_trimmed_ps"] == pytest.approx(timing, abs=0.15)
    assert abs(row["residual_ps"]) < 0.15
    assert row["untrimmed_ps"] == pytest.approx(timing + 6.0 / GAIN, abs=1e-9)
    assert (row["swap_code"] - row["offset_code"]) * timing > 0


@pytest.mark.parametrize("timing", [3.0, -3.0])
def test_unequal_path_slopes_leave_the_timing_offset_times_one_less_their_ratio(timing):
    # along the loop's path the swapped slope is 8/6 of the normal one, so the halving of the swap
    # trim lands timing * (1 - 8/6) from quadrature, and equal slopes land on it
    normal = (6.0 * timing, -6.0)
    swapped = (-8.0 * timing, -8.0)
    row = calibration.calibrate(normal, swapped, (0.0, 0.0), table(), QUADRATURE)
    assert not row["range_end"]
    assert row["residual_ps"] == pytest.approx(-timing / 3, abs=0.15)
    equal = calibration.calibrate(normal, (-6.0 * timing, -6.0), (0.0, 0.0), table(), QUADRATURE)
    assert abs(equal["residual_ps"]) < 0.15


@pytest.mark.parametrize("timing", [7.0, -7.0])
def test_a_swap_target_past_the_table_is_a_range_end_without_residual(timing):
    normal, swapped = detector(0.0, timing)
    row = calibration.calibrate(normal, swapped, (0.0, 0.0), table(), QUADRATURE)
    assert row["range_end"]
    assert row["swap_code"] == (127 if timing > 0 else 0)
    assert row["trim_code"] is None and np.isnan(row["residual_ps"])
    inside = calibration.calibrate(*detector(0.0, timing / 2), (0.0, 0.0), table(), QUADRATURE)
    assert not inside["range_end"] and abs(inside["residual_ps"]) < 0.15


def test_an_offset_trim_at_a_range_end_is_an_error_of_the_calibration():
    normal, swapped = detector(0.0, 0.0)
    row = calibration.calibrate(normal, swapped, (-120.0, -120.0), table(), QUADRATURE)
    assert row["offset_code"] == 127 and row["range_end"]


def test_calibration_midpoint_would_double_the_error():
    # the midpoint of the two flips leaves twice the timing offset, which this arithmetic avoids
    normal, swapped = detector(0.0, 1.5)
    row = calibration.calibrate(normal, swapped, (0.0, 0.0), table(), QUADRATURE)
    midpoint = (row["offset_code"] + row["swap_code"]) // 2
    settled = calibration.lock_delay(normal[0], normal[1], table()[midpoint], QUADRATURE) - QUADRATURE
    assert settled == pytest.approx(3.0, abs=0.2)
    assert abs(row["residual_ps"]) < 0.15


def test_offset_trim_uses_the_mean_of_both_test_mode_readings():
    normal, swapped = detector(0.0, 0.0)
    row = calibration.calibrate(normal, swapped, (-6.0, 6.0), table(), QUADRATURE)
    assert row["offset_code"] == 64
    row = calibration.calibrate(normal, swapped, (-6.0, -6.0), table(), QUADRATURE)
    assert row["offset_code"] == 68


def test_lock_delay_rejects_a_rising_detector():
    with pytest.raises(CalibrationError):
        calibration.lock_delay(1.0, 7.4, 0.0, QUADRATURE)


@pytest.mark.parametrize("values, expected", [
    ([0.1] * 11 + [2.0], None), ([2.0] + [0.1] * 11, None), ([1.0] * 12, 1.0), ([-1.0] * 12, 1.0)])
def test_figure_is_the_larger_of_worst_and_three_sigma(values, expected):
    result = calibration.figure(values)
    values = np.array(values)
    three_sigma = abs(values.mean()) + 3 * values.std(ddof=1)
    assert result == pytest.approx(max(np.max(np.abs(values)), three_sigma))
    if expected is not None:
        assert result == pytest.approx(expected)


def test_figure_needs_twelve_finite_values():
    with pytest.raises(CalibrationError):
        calibration.figure([0.1] * 11)
    with pytest.raises(CalibrationError):
        calibration.figure([0.1] * 11 + [float("nan")])


@pytest.mark.parametrize("error", [3.0, -3.0])
def test_duty_reading_cancels_the_buffer_error_in_both_signs(error):
    slope, buffer = 3.2, 1.7
    direct = slope * (error + buffer)
    inverted = slope * (-error + buffer)
    mean, first, second = calibration.duty_reading(direct, inverted, slope)
    assert mean == pytest.approx(error)
    assert first == pytest.approx(error + buffer)
    assert second == pytest.approx(error - buffer)


def test_duty_reading_rejects_a_negative_slope():
    with pytest.raises(CalibrationError):
        calibration.duty_reading(1.0, -1.0, -3.2)


def test_code_bits_are_offset_binary():
    assert calibration.code_bits(64) == [0, 0, 0, 0, 0, 0, 1]
    assert calibration.code_bits(65) == [1, 0, 0, 0, 0, 0, 1]
    with pytest.raises(CalibrationError):
        calibration.code_bits(128)
