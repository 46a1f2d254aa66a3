import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import coldstart  # noqa: E402
from habqdll.measure import MeasureError  # noqa: E402


def test_edges_in_window():
    edges = [1.0, 2.0, 3.0, 4.0, 5.0]
    assert coldstart.edges_in_window(edges, 2.0, 2.0) == 2
    assert coldstart.edges_in_window(edges, 0.0, 10.0) == 5
    assert coldstart.edges_in_window(edges, 6.0, 1.0) == 0


def test_edges_in_window_rejects_empty_window():
    with pytest.raises(MeasureError):
        coldstart.edges_in_window([1.0], 0.0, 0.0)
