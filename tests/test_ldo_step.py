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
