import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import div16  # noqa: E402
from habqdll.measure import MeasureError  # noqa: E402

PERIOD = 250e-12


def test_counts_of_a_divide_by_16():
    inputs = np.arange(100) * PERIOD
    outputs = 3 * PERIOD + 0.3 * PERIOD + np.arange(5) * 16 * PERIOD
    assert div16.cycle_counts(inputs, outputs).tolist() == [16, 16, 16, 16]


def test_counts_catch_a_divide_by_8_and_a_slip():
    inputs = np.arange(100) * PERIOD
    halves = 0.3 * PERIOD + np.arange(5) * 8 * PERIOD
    assert div16.cycle_counts(inputs, halves).tolist() == [8, 8, 8, 8]
    slipped = 0.3 * PERIOD + np.array([0, 16, 33, 49]) * PERIOD
    assert div16.cycle_counts(inputs, slipped).tolist() == [16, 17, 16]


def test_counts_reject_missing_edges():
    inputs = np.arange(20) * PERIOD
    with pytest.raises(MeasureError):
        div16.cycle_counts(inputs, [0.5 * PERIOD])
    with pytest.raises(MeasureError):
        div16.cycle_counts(inputs, [0.5 * PERIOD, 40 * PERIOD])
    with pytest.raises(MeasureError):
        div16.cycle_counts([], [0.5 * PERIOD, 16.5 * PERIOD])
