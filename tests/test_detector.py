import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import detector  # noqa: E402
from habqdll.measure import MeasureError  # noqa: E402

T = 312.5e-12


def ideal_output(delay_ps, gain=6.4, null_ps=78.125 + 0.7):
    """Filtered mixer output in mV: positive when the tap is early, triangle law near quadrature."""
    return gain * (null_ps - np.asarray(delay_ps, float))


def test_null_fit_recovers_gain_and_null():
    delays = 78.125 + np.array([-10, -3, -1, 0, 1, 3, 10])
    slope, null = detector.null_fit(delays, ideal_output(delays), 3.5)
    assert slope == pytest.approx(-6.4, rel=1e-6)
    assert null == pytest.approx(78.825, abs=1e-6)


def test_null_fit_ignores_order_and_far_points():
    delays = 78.125 + np.array([10, -1, 3, 0, -10, 1, -3])
    outputs = ideal_output(delays)
    # far points bend over as the triangle law saturates; they must not enter the fit
    outputs[np.abs(delays - 78.125) > 5] *= 0.5
    slope, null = detector.null_fit(delays, outputs, 3.5)
    assert slope == pytest.approx(-6.4, rel=1e-6)
    assert null == pytest.approx(78.825, abs=1e-6)


def test_null_fit_keeps_the_sign_of_a_reversed_detector():
    delays = 78.125 + np.array([-3, -1, 0, 1, 3])
    slope, null = detector.null_fit(delays, -ideal_output(delays, null_ps=77.0), 3.5)
    assert slope == pytest.approx(6.4, rel=1e-6)
    assert null == pytest.approx(77.0, abs=1e-6)


def test_null_fit_fails_without_a_sign_change_or_with_garbled_input():
    delays = np.array([70.0, 75.0, 80.0])
    with pytest.raises(MeasureError):
        detector.null_fit(delays, np.array([3.0, 2.0, 1.0]), 3.5)
    with pytest.raises(MeasureError):
        detector.null_fit(delays, np.array([3.0, -2.0]), 3.5)
    with pytest.raises(MeasureError):
        detector.null_fit(delays, np.array([3.0, -2.0, 1.0]), 3.5)


def test_window_mean_of_a_ripple_on_a_level():
    t = np.linspace(0, 10e-9, 20001)
    v = 0.012 + 0.05 * np.sin(2 * np.pi * 2 / T * t)
    assert detector.window_mean(t, v, 5e-9, 5e-9 + 16 * T) == pytest.approx(0.012, abs=2e-5)
    assert detector.window_peak(t, v, 5e-9, 5e-9 + 16 * T, 0.012) == pytest.approx(0.05, rel=1e-3)


def test_window_mean_outside_the_run_fails():
    t = np.linspace(0, 10e-9, 101)
    with pytest.raises(MeasureError):
        detector.window_mean(t, np.zeros_like(t), 8e-9, 12e-9)
    with pytest.raises(MeasureError):
        detector.window_mean(t, np.zeros(5), 1e-9, 2e-9)


def test_settle_time_of_a_first_order_step():
    tau = 0.5e-9
    t = np.linspace(0, 20e-9, 40001)
    start = 5e-9
    v = np.where(t < start, 0.0, 0.06 * (1 - np.exp(-(t - start) / tau)))
    settle = detector.settle_time(t, v, start, 0.06, 0.02, T)
    # the mean over one period centred on the reported time is within 2 percent after 3.93 tau
    x = T / (2 * tau)
    assert settle == pytest.approx(tau * np.log(50 * np.sinh(x) / x), abs=25e-12)


def test_settle_time_fails_when_still_moving():
    t = np.linspace(0, 10e-9, 10001)
    v = t * 1e6
    with pytest.raises(MeasureError):
        detector.settle_time(t, v, 2e-9, 0.01, 0.02, T)
