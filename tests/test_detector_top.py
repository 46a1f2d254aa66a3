import math
import pickle
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import detector_top  # noqa: E402
from habqdll import calibration  # noqa: E402
from habqdll.measure import MeasureError  # noqa: E402

CODES = (10, 18)


def runs(normal=(5.0, 24.0), swap=(-35.0, -13.0), delays=(80.0, 77.0), vregs=(442.0, 449.0)):
    """Four runs keyed as the bench keys them, with levels in mV, delays in ps and VREG in mV."""
    result = {}
    for mode, levels in (("normal", normal), ("swap", swap)):
        for code, level, delay, vreg in zip(CODES, levels, delays, vregs):
            result[(mode, code)] = {"level_mv": level, "delay_ps": delay, "vreg_mv": vreg}
    return result


def test_slope_is_the_same_in_both_orders_of_the_points():
    forward = detector_top.two_point_slope(80.0, 5.0, 77.0, 24.0)
    backward = detector_top.two_point_slope(77.0, 24.0, 80.0, 5.0)
    assert forward == backward


def test_mode_slopes_known_answer():
    slopes = detector_top.mode_slopes(runs(), CODES)
    # the level rises by 19 and 22 mV as the tap moves 3 ps early
    assert slopes["normal"] == pytest.approx(-19.0 / 3.0, rel=1e-12)
    assert slopes["swap"] == pytest.approx(-22.0 / 3.0, rel=1e-12)


def test_mode_slopes_do_not_depend_on_the_order_of_the_codes():
    forward = detector_top.mode_slopes(runs(), CODES)
    backward = detector_top.mode_slopes(runs(), CODES[::-1])
    assert forward == pytest.approx(backward, rel=1e-12)


def test_line_gain_known_answer_and_sign():
    # 3 ps earlier for 7 mV more VREG
    assert detector_top.line_gain(runs(), CODES) == pytest.approx(3.0 / 7.0, rel=1e-12)
    assert detector_top.line_gain(runs(), CODES[::-1]) == pytest.approx(3.0 / 7.0, rel=1e-12)
    with pytest.raises(MeasureError):
        detector_top.line_gain(runs(delays=(77.0, 80.0)), CODES)


def test_ratio_and_difference_known_answers():
    assert detector_top.ratio(-7.7, -6.6) == pytest.approx(7.7 / 6.6, rel=1e-12)
    assert detector_top.difference_pct(-7.7, -8.0) == pytest.approx(-3.75, rel=1e-12)
    assert detector_top.difference_pct(-8.8, -8.0) == pytest.approx(10.0, rel=1e-12)
    with pytest.raises(MeasureError):
        detector_top.ratio(1.0, 0.0)
    with pytest.raises(MeasureError):
        detector_top.difference_pct(math.nan, 1.0)


def test_missing_run_or_field_fails():
    incomplete = runs()
    del incomplete[("swap", 18)]
    with pytest.raises(MeasureError, match="swap run at code 18"):
        detector_top.mode_slopes(incomplete, CODES)
    incomplete = runs()
    del incomplete[("normal", 10)]["vreg_mv"]
    with pytest.raises(MeasureError, match="vreg_mv"):
        detector_top.line_gain(incomplete, CODES)


def test_garbled_points_fail():
    with pytest.raises(MeasureError):
        detector_top.mode_slopes(runs(normal=(math.nan, 24.0)), CODES)
    with pytest.raises(MeasureError):
        detector_top.mode_slopes(runs(delays=(78.0, 78.0)), CODES)
    garbled = runs()
    garbled[("normal", 18)]["level_mv"] = "n/a"
    with pytest.raises(MeasureError, match="not a number"):
        detector_top.mode_slopes(garbled, CODES)


def settling(final, start, times, taus=(1.7e-9, 1.9e-9), share=0.4):
    decay = [np.exp(-(times - times[0]) / tau) for tau in taus]
    return final + (start - final) * (share * decay[0] + (1 - share) * decay[1])


def test_settled_levels_recover_known_finals():
    times = detector_top.FIT_START + detector_top.PERIOD * (np.arange(32) + 0.5)
    finals = {"a": 5.3, "b": 24.1, "c": -35.5, "d": -13.8}
    starts = {"a": 37.7, "b": 47.9, "c": 10.2, "d": 22.2}
    records = {key: (times, settling(finals[key], starts[key], times)) for key in finals}
    levels, taus, misfits = detector_top.settled_levels(records)
    for key, final in finals.items():
        assert levels[key] == pytest.approx(final, abs=0.02)
        assert misfits[key] < 0.01


def test_settled_levels_refuse_short_garbled_or_misfitting_records():
    times = detector_top.FIT_START + detector_top.PERIOD * (np.arange(32) + 0.5)
    with pytest.raises(MeasureError):
        detector_top.settled_levels({})
    with pytest.raises(MeasureError):
        detector_top.settled_levels({"a": (times[:3], settling(5.0, 30.0, times[:3]))})
    values = settling(5.0, 30.0, times)
    values[7] = math.nan
    with pytest.raises(MeasureError, match="garbled"):
        detector_top.settled_levels({"a": (times, values)})
    # a step half-way through is no settling record
    stepped = settling(5.0, 30.0, times) + np.where(times > times[16], 4.0, 0.0)
    with pytest.raises(MeasureError, match="misses"):
        detector_top.settled_levels({"a": (times, stepped)})


def calibration_runs(timing, offset_mv=0.0, gain=6.0, code=14, step=2, delays=(79.0, 77.0)):
    """Whole-IP readings of a detector whose normal null lies timing ps late and its swapped null as
    far early, both moved by a dc offset, with equal slopes, at the two codes and test-mode runs."""
    runs = {}
    for value, delay in zip((code - step, code + step), delays):
        runs[("normal", value)] = {"delay_ps": delay, "level_mv": offset_mv - gain * (delay - 78.125 - timing)}
        runs[("swap", value)] = {"delay_ps": delay, "level_mv": offset_mv - gain * (delay - 78.125 + timing)}
    runs[("offset", code)] = {"level_mv": offset_mv + 2.5}
    runs[("offset_swap", code)] = {"level_mv": offset_mv - 2.5}
    return runs


@pytest.mark.parametrize("timing", [2.0, -2.0])
def test_whole_ip_calibration_puts_the_null_at_quadrature_for_either_sign(timing):
    table = calibration.thresholds(0.0, [1.5 * 2 ** k for k in range(7)])
    row = detector_top.calibration_row(calibration_runs(timing), (12, 16), 14, table, 78.125)
    assert row["normal"] == (pytest.approx(6.0 * timing), pytest.approx(-6.0))
    assert row["swapped"] == (pytest.approx(-6.0 * timing), pytest.approx(-6.0))
    assert row["offset_trimmed_ps"] == pytest.approx(timing, abs=0.15)
    assert abs(row["residual_ps"]) < 0.15 and not row["range_end"]
    assert (row["swap_code"] - row["offset_code"]) * timing > 0


def test_whole_ip_calibration_takes_the_offset_from_both_test_modes():
    table = calibration.thresholds(0.0, [1.5 * 2 ** k for k in range(7)])
    row = detector_top.calibration_row(calibration_runs(0.0, offset_mv=-6.0), (12, 16), 14, table, 78.125)
    assert row["offset_code"] == 68 and row["tmode_mv"] == (pytest.approx(-3.5), pytest.approx(-8.5))


def test_whole_ip_calibration_fails_without_a_run_or_with_equal_delays():
    table = calibration.thresholds(0.0, [1.5 * 2 ** k for k in range(7)])
    runs = calibration_runs(1.0)
    del runs[("offset_swap", 14)]
    with pytest.raises(MeasureError):
        detector_top.calibration_row(runs, (12, 16), 14, table, 78.125)
    with pytest.raises(MeasureError):
        detector_top.calibration_row(calibration_runs(1.0, delays=(78.0, 78.0)), (12, 16), 14, table, 78.125)


def test_run_jobs_keys_each_run_by_its_mode_and_code(tmp_path, monkeypatch):
    seen = []

    def fake_run(path, band, code, mode, vdd):
        seen.append((path.name, band, code, mode, vdd))
        return {"mode": mode, "code": code}

    monkeypatch.setattr(detector_top, "top_run", fake_run)
    jobs = {("normal", 10): tmp_path / "normal_c10", ("swap", 18): tmp_path / "swap_c18"}
    result, cpu = detector_top.run_jobs(jobs, 1, 0.7)
    assert result == {("normal", 10): {"mode": "normal", "code": 10}, ("swap", 18): {"mode": "swap", "code": 18}}
    assert sorted(seen) == [("normal_c10", 1, 10, "normal", 0.7), ("swap_c18", 1, 18, "swap", 0.7)]
    assert cpu >= 0


def test_run_jobs_fails_naming_every_failed_run(tmp_path, monkeypatch):
    def fake_run(path, band, code, mode, vdd):
        if mode == "swap":
            raise MeasureError("no settled delay")
        return {"mode": mode}

    monkeypatch.setattr(detector_top, "top_run", fake_run)
    jobs = {("normal", 10): tmp_path / "a", ("swap", 10): tmp_path / "b", ("swap", 18): tmp_path / "c"}
    with pytest.raises(MeasureError, match=r"swap mode, code 10: no settled delay; swap mode, code 18"):
        detector_top.run_jobs(jobs, 1, 0.7)


def test_calibration_result_reads_the_runs_codes_and_cpu(tmp_path):
    runs = {("normal", 12): {"level_mv": 1.0}, ("normal", 16): {"level_mv": -1.0},
            ("swap", 12): {"level_mv": -2.0}, ("swap", 16): {"level_mv": 2.0},
            ("offset", 14): {"level_mv": -9.0}, ("offset_swap", 14): {"level_mv": 9.0}}
    path = tmp_path / "calibration_runs.pickle"
    path.write_bytes(pickle.dumps((runs, [12, 16], 41)))
    read, codes, cpu = detector_top.calibration_result(path)
    assert read == runs and codes == (12, 16) and cpu == 41.0


@pytest.mark.parametrize("content", [b"not a pickle", pickle.dumps({"runs": {}}),
                                     pickle.dumps(({("normal", 12): {}}, (12, 16), 1.0))])
def test_calibration_result_refuses_a_garbled_or_short_result(tmp_path, content):
    path = tmp_path / "calibration_runs.pickle"
    path.write_bytes(content)
    with pytest.raises((ValueError, MeasureError)):
        detector_top.calibration_result(path)


def test_calibration_result_fails_on_a_missing_file(tmp_path):
    with pytest.raises(OSError):
        detector_top.calibration_result(tmp_path / "calibration_runs.pickle")
