import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import pi  # noqa: E402
from habqdll.measure import MeasureError  # noqa: E402

STEP = 39.0625e-12 / 16


def test_straight_line_has_no_inl():
    times = 100e-12 + STEP * np.arange(17)
    inl, step = pi.inl_figures(times)
    assert inl == pytest.approx(0, abs=1e-18)
    assert step == pytest.approx(STEP, rel=1e-9)


def test_bow_gives_its_peak_and_smallest_step():
    codes = np.arange(17)
    bow = 2e-12 * np.sin(np.pi * codes / 16)
    inl, step = pi.inl_figures(100e-12 + STEP * codes + bow)
    assert inl == pytest.approx(2e-12, rel=1e-6)
    assert step == pytest.approx(min(np.diff(STEP * codes + bow)), rel=1e-9)
    assert step < STEP


def test_worst_deviation_found_either_side():
    codes = np.arange(17)
    early = 100e-12 + STEP * codes
    late = early.copy()
    early[3] -= 1.5e-12
    early[12] += 0.5e-12
    late[3] -= 0.5e-12
    late[12] += 1.5e-12
    assert pi.inl_figures(early)[0] == pytest.approx(1.5e-12, rel=1e-6)
    assert pi.inl_figures(late)[0] == pytest.approx(1.5e-12, rel=1e-6)


def test_swapped_codes_show_a_negative_step():
    times = 100e-12 + STEP * np.arange(17)
    times[[7, 8]] = times[[8, 7]]
    assert pi.inl_figures(times)[1] == pytest.approx(-STEP, rel=1e-9)


def test_reversed_order_fails():
    with pytest.raises(MeasureError):
        pi.inl_figures(100e-12 - STEP * np.arange(17))


@pytest.mark.parametrize("times", [[], [1e-12, 2e-12], [1e-12, np.nan, 3e-12, 4e-12]])
def test_missing_values_fail(times):
    with pytest.raises(MeasureError):
        pi.inl_figures(times)


def test_code_controls_even_octant():
    levels = pi.code_controls(16 * 2 + 5)
    assert [levels[f"PA{k}"] for k in range(4)] == [0, 1, 0, 0]
    assert [levels[f"PB{k}"] for k in range(4)] == [0, 1, 0, 0]
    assert sum(levels[f"W{k}"] for k in range(16)) == 5
    assert levels["W4"] == 1 and levels["W5"] == 0
    assert all(levels[f"WB{k}"] == 1 - levels[f"W{k}"] for k in range(16))
    assert all(levels[f"PAB{k}"] == 1 - levels[f"PA{k}"] for k in range(4))


def test_code_controls_odd_octant_and_wrap():
    levels = pi.code_controls(16 * 7 + 3)
    assert [levels[f"PA{k}"] for k in range(4)] == [1, 0, 0, 0]
    assert [levels[f"PB{k}"] for k in range(4)] == [0, 0, 0, 1]
    assert sum(levels[f"W{k}"] for k in range(16)) == 13


def test_octant_boundary_selects_the_same_tap_from_both_sides():
    end = pi.code_controls(16)
    start = pi.code_controls(15)
    assert sum(end[f"W{k}"] for k in range(16)) == 16
    assert [end[f"PB{k}"] for k in range(4)] == [1, 0, 0, 0]
    assert sum(start[f"W{k}"] for k in range(16)) == 15


def test_code_outside_range_fails():
    with pytest.raises(ValueError):
        pi.code_controls(128)


def test_code_phases_of_a_known_edge():
    period = 312.5e-12
    t_ref = np.arange(10) * period
    t_out = t_ref + 150e-12
    phases = pi.code_phases(t_ref, t_out, [(0, 5 * period), (5 * period, 10 * period)], period)
    assert phases == pytest.approx([150e-12, 150e-12], abs=1e-16)


def test_code_phases_unwrap_across_the_period():
    period = 312.5e-12
    t_ref = np.arange(10) * period
    t_out = np.concatenate([t_ref[:5] + 300e-12, t_ref[5:] + period + 10e-12])
    phases = pi.code_phases(t_ref, t_out, [(0, 4.9 * period), (5 * period, 10.5 * period)], period)
    assert phases[1] - phases[0] == pytest.approx(22.5e-12, abs=1e-16)


def test_code_phases_without_edges_fail():
    period = 312.5e-12
    t_ref = np.arange(10) * period
    with pytest.raises(MeasureError):
        pi.code_phases(t_ref, t_ref[:3] + 10e-12, [(5 * period, 9 * period)], period)


def search_model(scale):
    """Quarter delay of a band at a line supply, slower for higher bands and lower supplies."""
    calls = []

    def quarter_delay(folder, vreg, band):
        calls.append((round(vreg, 6), band))
        return (50e-12 + scale * band) * 0.17 / (vreg - 0.25), 1.0
    return quarter_delay, calls


def test_line_supply_settles_in_the_first_band_that_holds_a_quarter_period(monkeypatch, tmp_path):
    quarter_delay, calls = search_model(20e-12)
    monkeypatch.setattr(pi, "quarter_delay", quarter_delay)
    band, vreg, delay, cpu = pi.line_supply(tmp_path, 0.7)
    assert band == 2
    assert abs(delay - pi.PERIOD / 4) < pi.SEARCH_TOLERANCE
    assert vreg == pytest.approx(0.25 + 90 * 0.17 / 78.125, abs=0.5e-3)
    assert calls[:4] == [(0.42, 0), (0.42, 1), (0.42, 2), (0.56, 2)]
    assert cpu == len(calls)


def test_line_supply_without_a_band_fails_after_one_run_per_band(monkeypatch, tmp_path):
    quarter_delay, calls = search_model(5e-12)
    monkeypatch.setattr(pi, "quarter_delay", quarter_delay)
    with pytest.raises(MeasureError):
        pi.line_supply(tmp_path, 0.7)
    assert calls == [(0.42, band) for band in range(4)]


def test_deck_holds_each_code_for_its_settling_and_measured_cycles():
    values, fragments, start, hold = pi.deck([0, 1, 2], 0.45678, 2)
    assert start == pytest.approx(pi.LEAD_CYCLES * pi.PERIOD)
    assert hold == pytest.approx(3 * pi.PERIOD)
    assert values == {"vreg": 0.4568, "band": 2, "tstop": pytest.approx(start + 3 * hold)}
    text = fragments["controls.inc"]
    assert f"VCW0 W0 0 PWL(0.00000e+00 0 {start + hold:.5e} 0 {start + hold + pi.CONTROL_EDGE:.5e} {{vdd}})" in text
    assert f"VCW1 W1 0 PWL(0.00000e+00 0 {start + 2 * hold:.5e} 0 {start + 2 * hold + pi.CONTROL_EDGE:.5e} {{vdd}})" in text
    assert "VCPA0 PA0 0 PWL(0.00000e+00 {vdd})" in text.split("\n")


def test_code_windows_take_the_period_after_the_settling_cycles():
    period = pi.PERIOD
    windows = pi.code_windows(2, 3 * period, 3 * period)
    assert windows == [pytest.approx((5 * period, 6 * period)), pytest.approx((8 * period, 9 * period))]

    # one output edge every period, code 1 later by 2.4 ps and off by 1 ps more in its first period
    t_ref = np.arange(12) * period
    t_out = t_ref + 100e-12
    t_out[6:] += 2.4e-12
    t_out[6] += 1e-12
    phases = pi.code_phases(t_ref, t_out, windows, period)
    assert phases == pytest.approx([100e-12, 102.4e-12], abs=1e-16)


@pytest.mark.parametrize("count, hold", [(0, 3 * 312.5e-12), (4, 2.5 * 312.5e-12)])
def test_code_windows_without_a_settled_period_fail(count, hold):
    with pytest.raises(MeasureError):
        pi.code_windows(count, 0.0, hold)
