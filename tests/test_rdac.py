import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import rdac  # noqa: E402
from habqdll.measure import MeasureError  # noqa: E402


def closed(code):
    coarse, fine = rdac.selects(code)
    return [k for k, on in enumerate(coarse) if on], [k for k, on in enumerate(fine) if on]


def test_selects_follow_the_segmented_code():
    assert closed(0) == ([0, 1], [0])
    assert closed(7) == ([0, 1], [7])
    assert closed(8) == ([1, 2], [8])
    assert closed(15) == ([1, 2], [1])
    assert closed(16) == ([2, 3], [0])
    assert closed(127) == ([15, 16], [1])


def test_every_code_closes_two_coarse_and_one_fine_switch():
    for code in range(rdac.CODES):
        coarse, fine = closed(code)
        assert len(coarse) == 2 and coarse[1] == coarse[0] + 1
        assert len(fine) == 1


@pytest.mark.parametrize("code", [-1, 128, 3.0, "7", None])
def test_a_code_out_of_range_or_garbled_fails(code):
    with pytest.raises(ValueError):
        rdac.selects(code)


def test_alter_lines_move_only_the_changed_drivers():
    lines = rdac.alter_lines(7, 8)
    changed = sorted({line.split()[1].split("_", 1)[1] for line in lines})
    assert changed == ["fb7", "fb8", "sb0", "sb2"]
    assert f"alter rlo_sb2 = {rdac.DRIVER_OHMS}" in lines
    assert f"alter rhi_sb0 = {rdac.DRIVER_OHMS}" in lines


def ramp(lsb=1.1e-3, start=0.42):
    return start + lsb * np.arange(rdac.CODES)


def test_figures_of_an_ideal_ramp():
    figures = rdac.dac_figures(ramp())
    assert figures["vref_min_v"] == pytest.approx(0.42)
    assert figures["vref_max_v"] == pytest.approx(0.42 + 127 * 1.1e-3)
    assert figures["dac_lsb_mv"] == pytest.approx(1.1, rel=1e-9)
    assert figures["dac_dnl_lsb"] == pytest.approx(0, abs=1e-9)
    assert figures["dac_monotonic"] == 1


@pytest.mark.parametrize("first, second, worst", [(0.6, -0.8, -0.8), (-0.8, 0.6, -0.8), (0.9, -0.3, 0.9), (-0.3, 0.9, 0.9)])
def test_worst_dnl_keeps_its_sign_in_either_order(first, second, worst):
    steps = np.full(rdac.CODES - 1, 1.0)
    steps[20] += first
    steps[90] += second
    steps[50] -= first + second
    vref = 0.42 + 1e-3 * np.concatenate([[0], np.cumsum(steps)])
    assert rdac.dac_figures(vref)["dac_dnl_lsb"] == pytest.approx(worst, abs=1e-9)


def test_a_falling_step_is_not_monotonic():
    vref = ramp()
    vref[40] = vref[39] - 0.1e-3
    figures = rdac.dac_figures(vref)
    assert figures["dac_monotonic"] == 0
    assert figures["dac_dnl_lsb"] < -1


@pytest.mark.parametrize("vref", [ramp()[:-1], np.append(ramp()[:-1], np.nan), ramp()[::-1], []])
def test_a_short_garbled_or_falling_sweep_fails(vref):
    with pytest.raises(MeasureError):
        rdac.dac_figures(vref)


def test_read_points_needs_every_code():
    log = "\n".join(f"dac_point {code} {0.42 + code * 1e-3:.6g}" for code in range(rdac.CODES))
    assert rdac.read_points(log)[5] == pytest.approx(0.425)
    with pytest.raises(MeasureError):
        rdac.read_points(log.replace("dac_point 64 ", "dac_point x "))


T = np.linspace(0, 40e-9, 40001)


def test_settling_of_a_first_order_step():
    tau = 1e-9
    v = np.where(T < 5e-9, 0.0, 1e-3 * (1 - np.exp(-(T - 5e-9) / tau)))
    settle, final = rdac.settling_time(T, v, 5e-9, 40e-9, 0.1e-3)
    assert settle == pytest.approx(tau * np.log(10), rel=2e-3)
    assert final == pytest.approx(1e-3, rel=1e-6)


def test_a_waveform_still_moving_at_the_end_fails():
    with pytest.raises(MeasureError):
        rdac.settling_time(T, 1e-3 * T / T[-1], 5e-9, 40e-9, 0.01e-3)


@pytest.mark.parametrize("start, end, band", [(-1e-9, 10e-9, 1e-4), (5e-9, 50e-9, 1e-4), (5e-9, 10e-9, 0)])
def test_a_window_outside_the_waveform_fails(start, end, band):
    with pytest.raises(MeasureError):
        rdac.settling_time(T, np.zeros_like(T), start, end, band)


WINDOW_LOG = """\
window_vref bottom 4.470e-01
window_vref top 5.301e-01
window_vreg bottom 4.482e-01
window_vreg top 5.296e-01
"""


def test_window_levels_read_both_ends():
    assert rdac.window_levels(WINDOW_LOG) == {"bottom": pytest.approx(0.447), "top": pytest.approx(0.5301)}
    assert rdac.regulator_levels(WINDOW_LOG) == {"bottom": pytest.approx(0.4482), "top": pytest.approx(0.5296)}


@pytest.mark.parametrize("log", ["", "window_vref bottom 4.47e-01\n", "window_vref top x\nwindow_vref bottom 0.4\n"])
def test_window_levels_of_a_short_or_garbled_log_fail(log):
    with pytest.raises((MeasureError, ValueError)):
        rdac.window_levels(log)


def test_regulator_levels_need_both_ends():
    with pytest.raises(MeasureError):
        rdac.regulator_levels("window_vreg top 0.53\n")


def test_window_figures_take_the_larger_of_worst_and_three_sigma():
    nominal = {"bottom": 0.447, "top": 0.530}
    # bottom shifts alternate +-2 mV (3 sigma about 6.3 mV); top holds one 9 mV outlier
    seeds = [{"bottom": 0.447 + (2e-3 if k % 2 else -2e-3), "top": 0.530 + (9e-3 if k == 5 else 0.0)} for k in range(12)]
    figures = rdac.window_figures(nominal, seeds)
    assert figures["window_bottom_mv"] == pytest.approx(447.0)
    assert figures["window_top_mv"] == pytest.approx(530.0)
    assert figures["window_mismatch_mv"] == pytest.approx(9.0)
    low = [{"bottom": seed["bottom"], "top": 0.530} for seed in seeds]
    assert rdac.window_figures(nominal, low)["window_mismatch_mv"] == pytest.approx(3 * 2e3 * np.sqrt(12 / 11) * 1e-3)


def test_window_figures_need_twelve_seeds():
    nominal = {"bottom": 0.447, "top": 0.530}
    with pytest.raises(ValueError):
        rdac.window_figures(nominal, [nominal] * 11)


def test_window_deck_draws_mismatch_only_for_a_seed(tmp_path):
    plain = rdac.window_deck(tmp_path, 0)
    drawn = rdac.window_deck(tmp_path, 3)
    assert "delvtrand=0.000000e+00" in plain
    offsets = [float(word.split("=")[1]) for word in drawn.split() if word.startswith("delvtrand=")]
    assert len(offsets) > 30 and np.std(offsets) > 1e-3
    assert drawn == rdac.window_deck(tmp_path, 3)
