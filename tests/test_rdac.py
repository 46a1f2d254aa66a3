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
