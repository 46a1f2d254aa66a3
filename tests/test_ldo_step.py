import json
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import ldo_step  # noqa: E402
from habqdll.measure import MeasureError  # noqa: E402

PERIOD = 312.5e-12
T = np.linspace(0, 40e-9, 80001)
START = 10e-9


def test_period_average_removes_the_clock():
    v = 0.5 + 2e-3 * np.sin(2 * np.pi * T / PERIOD) + 1e-3 * np.sin(4 * np.pi * T / PERIOD + 1)
    t, average = ldo_step.period_average(T, v, PERIOD)
    assert np.max(np.abs(average - 0.5)) < 2e-6
    assert t[0] == pytest.approx(PERIOD / 2, rel=0.02)


def test_period_average_needs_two_periods():
    with pytest.raises(MeasureError):
        ldo_step.period_average(T[:100], np.zeros(100), PERIOD)


def test_first_order_step_settles_in_ln10_tau():
    tau = 2e-9
    v = 0.5 + np.where(T < START, 0, 1e-3 * (1 - np.exp(-(T - START) / tau)))
    settle, overshoot, size = ldo_step.step_response(T, v, START, 40e-9)
    assert settle == pytest.approx(tau * np.log(10), rel=5e-3)
    assert overshoot < 0.01
    assert size == pytest.approx(1e-3, rel=1e-3)


@pytest.mark.parametrize("sign", [1, -1])
def test_ringing_step_overshoot_and_sign(sign):
    zeta, omega = 0.3, 2 * np.pi * 300e6
    x = np.clip(T - START, 0, None)
    wd = omega * np.sqrt(1 - zeta ** 2)
    shape = 1 - np.exp(-zeta * omega * x) * (np.cos(wd * x) + zeta / np.sqrt(1 - zeta ** 2) * np.sin(wd * x))
    v = 0.5 + sign * 1e-3 * shape
    settle, overshoot, size = ldo_step.step_response(T, v, START, 40e-9)
    assert overshoot == pytest.approx(100 * np.exp(-np.pi * zeta / np.sqrt(1 - zeta ** 2)), rel=0.01)
    assert np.sign(size) == sign
    assert 2e-9 < settle < 6e-9


def test_a_step_without_waveform_ahead_or_size_fails():
    with pytest.raises(MeasureError):
        ldo_step.step_response(T, np.zeros_like(T), 0.0, 20e-9)
    with pytest.raises(MeasureError):
        ldo_step.step_response(T, np.full_like(T, 0.5), START, 40e-9)


def test_first_order_settle_time_into_a_band():
    tau, size, band = 1.5e-9, 20e-3, 0.22e-3
    v = 0.45 + np.where(T < START, 0, size * (1 - np.exp(-(T - START) / tau)))
    settle, final = ldo_step.settle_time(T, v, START, 40e-9, band)
    assert settle == pytest.approx(tau * np.log(size / band), rel=5e-3)
    assert final == pytest.approx(0.45 + size, abs=1e-6)


def test_a_falling_step_settles_as_a_rising_one():
    tau, size, band = 1.5e-9, 20e-3, 0.22e-3
    v = 0.45 - np.where(T < START, 0, size * (1 - np.exp(-(T - START) / tau)))
    settle, _ = ldo_step.settle_time(T, v, START, 40e-9, band)
    assert settle == pytest.approx(tau * np.log(size / band), rel=5e-3)


def test_a_step_that_never_settles_fails():
    v = 0.45 + 1e-3 * (T - START) / 1e-9
    with pytest.raises(MeasureError):
        ldo_step.settle_time(T, v, START, 40e-9, 0.22e-3)


@pytest.mark.parametrize("garble", ["nan", "short", "backwards"])
def test_a_garbled_record_fails(garble):
    t = T.copy()
    v = 0.45 + np.where(T < START, 0, 1e-3)
    if garble == "nan":
        v[5000] = np.nan
    elif garble == "short":
        v = v[:-1]
    else:
        t[5000], t[5001] = t[5001], t[5000]
    with pytest.raises(MeasureError):
        ldo_step.settle_time(t, v, START, 40e-9, 0.22e-3)


def test_two_poles_settle_as_their_closed_form():
    taus = (1.4e-9, 1.5e-9)
    t = np.arange(0, 40e-9, 0.25e-9)
    v = np.where(t < START, 0.0, 30e-12)
    grid, out = ldo_step.two_pole(t, v, taus)
    x = np.clip(grid - START, 0, None)
    a, b = taus
    expected = 30e-12 * (1 - (a * np.exp(-x / a) - b * np.exp(-x / b)) / (a - b))
    assert np.max(np.abs(out - expected)) < 0.05e-12
    settle, _ = ldo_step.settle_time(grid, out, START, 39e-9, 0.1e-12)
    # the filter alone takes 11.45 ns to bring a 30 ps step within 0.1 ps
    assert settle == pytest.approx(11.45e-9, abs=0.05e-9)


def test_two_poles_need_two_positive_time_constants():
    t = np.arange(0, 10e-9, 0.25e-9)
    with pytest.raises(MeasureError):
        ldo_step.two_pole(t, np.zeros_like(t), (1.4e-9,))
    with pytest.raises(MeasureError):
        ldo_step.two_pole(t, np.zeros_like(t), (1.4e-9, -1e-9))


def square(t, period, delay, vreg):
    return np.where(((t - delay) % period) < period / 2, vreg, 0.0)


def test_cycle_delays_read_a_known_delay():
    period = 250e-12
    t = np.arange(0, 10e-9, 1e-12)
    vreg = 0.45
    wave = {"vreg": (t, np.full_like(t, vreg)), "l": (t, square(t, period, 20.3e-12, vreg)),
            "p2": (t, square(t, period, 20.3e-12 + 61.2e-12, vreg))}
    edges, delays = ldo_step.cycle_delays(wave, period)
    assert np.allclose(delays, 61.2e-12, atol=1.5e-12)
    assert edges.size == delays.size >= 30


def test_cycle_delays_need_edges():
    t = np.arange(0, 10e-9, 1e-12)
    flat = (t, np.zeros_like(t))
    with pytest.raises(MeasureError):
        ldo_step.cycle_delays({"vreg": (t, np.full_like(t, 0.45)), "l": flat, "p2": flat}, 250e-12)


def test_update_count_of_a_settling_time():
    assert ldo_step.updates(16e-9, 4e9) == pytest.approx(4.0)
    assert ldo_step.updates(16e-9, 2.5e9) == pytest.approx(2.5)


def test_filter_settles_after_a_settled_line():
    edges = np.arange(0, 30e-9, 0.25e-9)
    delays = np.where(edges < START, 50e-12, 80e-12)
    settle, residual = ldo_step.filtered_settle(edges, delays, START, 29e-9, 80e-12)
    # a 30 ps step comes within 0.1 ps at 11.71 ns, from the closed form of the tt fit's two poles
    assert settle == pytest.approx(11.71e-9, abs=0.05e-9)
    a, b = ldo_step.FILTER_TAUS
    x = 16e-9
    expected = -30e-12 * (b * np.exp(-x / b) - a * np.exp(-x / a)) / (b - a)
    assert residual == pytest.approx(expected, rel=0.05)
    assert residual < 0


def test_filter_time_constants_are_those_of_the_committed_tt_fit():
    fit = json.loads((Path(__file__).resolve().parent.parent / "habqdll/params/tt.json").read_text())
    assert list(ldo_step.FILTER_TAUS) == pytest.approx(fit["filter_taus_s"], rel=1e-9)


def test_step_figures_take_the_worst_step_in_updates():
    steps = [{"vreg_s": 3e-9, "delay_s": 5e-9, "filter_s": 14e-9, "residual_s": -0.05e-12,
              "vreg_drift": -40e3, "delay_drift": 1e-6},
             {"vreg_s": 9e-9, "delay_s": 7e-9, "filter_s": 12e-9, "residual_s": 0.2e-12,
              "vreg_drift": 10e3, "delay_drift": -2e-6}]
    figures = ldo_step.step_figures(steps)
    assert figures["band_step_settle_updates"] == pytest.approx(2.25)
    assert figures["band_step_detector_updates"] == pytest.approx(3.5)
    assert figures["band_step_residual_ps"] == pytest.approx(0.2)
    assert figures["band_step_vreg_drift_uv_per_ns"] == pytest.approx(40)
    assert figures["band_step_delay_drift_ps_per_update"] == pytest.approx(0.008)
    with pytest.raises(MeasureError):
        ldo_step.step_figures([])


def clock(t, edges, width=20e-12):
    """A unit clock with linear edges centred on edges (rising, falling, rising, ...)."""
    times = np.repeat(edges, 2) + np.tile([-width / 2, width / 2], edges.size)
    levels = np.tile([0.0, 1.0, 1.0, 0.0], edges.size // 2 + 1)[:times.size]
    return np.interp(t, times, levels)


def test_search_record_with_known_settling():
    period, tau = 1 / ldo_step.SEARCH_HZ, 1e-9
    t = np.arange(0, 45e-9, 1e-12)
    first, second = ldo_step.SEARCH_FIRST, ldo_step.SEARCH_FIRST + ldo_step.SEARCH_SPACING

    def supply(x):
        down = np.where(x < first, 0, -20e-3 * (1 - np.exp(-(x - first) / tau)))
        up = np.where(x < second, 0, 25e-3 * (1 - np.exp(-(x - second) / tau)))
        return 0.45 + down + up

    vreg = supply(t)
    rises = np.arange(0, 45e-9, period) + 10e-12
    edges = np.sort(np.concatenate([rises, rises + period / 2]))
    arrivals = edges + 60e-12 + 1e-9 * (0.45 - supply(edges))
    wave = {"vreg": (t, vreg), "vref": (t, vreg), "l": (t, vreg * clock(t, edges)),
            "p2": (t, vreg * clock(t, arrivals))}
    steps = ldo_step.search_steps(wave)
    assert len(steps) == 2
    assert steps[0]["vreg_step"] == pytest.approx(-20e-3, rel=0.02)
    assert steps[0]["delay_step"] == pytest.approx(20e-12, rel=0.02)
    assert steps[1]["delay_step"] == pytest.approx(-25e-12, rel=0.02)
    assert steps[0]["vreg_s"] == pytest.approx(tau * np.log(20e-3 / ldo_step.VREG_BAND), abs=0.3e-9)
    assert steps[0]["delay_s"] == pytest.approx(tau * np.log(20e-12 / ldo_step.DELAY_BAND), abs=0.3e-9)
    assert steps[1]["delay_s"] == pytest.approx(tau * np.log(25e-12 / ldo_step.DELAY_BAND), abs=0.3e-9)
    assert steps[1]["filter_s"] > steps[1]["delay_s"] + 3e-9
    assert abs(steps[0]["vreg_drift"]) < 1e3


def test_tail_slope_reads_a_ramp():
    v = 0.45 + 35e-6 * (T - START) / 1e-9
    assert ldo_step.tail_slope(T, v, START, 30e-9) == pytest.approx(35e3, rel=1e-6)
    with pytest.raises(MeasureError):
        ldo_step.tail_slope(T[:3], v[:3], START, 30e-9)


def test_a_search_record_without_edges_fails():
    t = np.arange(0, 45e-9, 1e-12)
    flat = (t, np.full_like(t, 0.45))
    with pytest.raises(MeasureError):
        ldo_step.search_steps({"vreg": flat, "vref": flat, "l": flat, "p2": flat})


def test_step_deck_parameters_repeat_the_last_of_two_codes():
    assert ldo_step.deck([63, 64, 63], 84e-9) == dict(c0=63, c1=64, c2=63, first=ldo_step.FIRST_STEP,
                                                      spacing=ldo_step.SPACING, tstop=84e-9)
    assert ldo_step.deck([126, 127], 54e-9)["c2"] == 127
    for codes in ([64], [1, 2, 3, 4]):
        with pytest.raises(MeasureError):
            ldo_step.deck(codes, 54e-9)
