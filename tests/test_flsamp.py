import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import flsamp  # noqa: E402
from habqdll.measure import MeasureError  # noqa: E402


def test_sampling_instant_of_a_known_flop():
    offsets = np.arange(-20, 21) * 1e-12
    bits = (offsets < 6.5e-12).astype(int)
    assert flsamp.sampling_instant(offsets, bits) == pytest.approx(6.5e-12, abs=1e-15)


def test_sampling_instant_ignores_sweep_order():
    offsets = np.arange(-20, 21) * 1e-12
    bits = (offsets < -3.5e-12).astype(int)
    assert flsamp.sampling_instant(offsets[::-1], bits[::-1]) == pytest.approx(-3.5e-12, abs=1e-15)


def test_sampling_instant_with_late_edges_caught_fails():
    offsets = np.arange(-20, 21) * 1e-12
    bits = (offsets > 0).astype(int)
    with pytest.raises(MeasureError):
        flsamp.sampling_instant(offsets, bits)


@pytest.mark.parametrize("bits", [[1, 1, 1, 1], [0, 0, 0, 0], [1, 0, 1, 0], [1, 2, 0, 0]])
def test_sampling_instant_needs_one_clean_change(bits):
    with pytest.raises(MeasureError):
        flsamp.sampling_instant([-2e-12, -1e-12, 1e-12, 2e-12], bits)


def test_sampling_instant_needs_matching_inputs():
    with pytest.raises(MeasureError):
        flsamp.sampling_instant([-1e-12, 1e-12], [1])


def test_logic_levels():
    assert list(flsamp.logic_levels([0.01, 0.69, 0.1], 0.7)) == [0, 1, 0]


@pytest.mark.parametrize("values", [[0.35], [], [0.0, 0.3]])
def test_undecided_or_missing_levels_fail(values):
    with pytest.raises(MeasureError):
        flsamp.logic_levels(values, 0.7)
