import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import obuf  # noqa: E402
from habqdll.measure import MeasureError  # noqa: E402


def test_worst_duty_takes_the_largest_magnitude_in_both_orders():
    assert obuf.worst_duty([3.1, 6.2]) == pytest.approx(6.2)
    assert obuf.worst_duty([6.2, 3.1]) == pytest.approx(6.2)
    assert obuf.worst_duty([0.4, -1.3]) == pytest.approx(1.3)
    assert obuf.worst_duty([-1.3, 0.4]) == pytest.approx(1.3)


def test_worst_duty_rejects_missing_or_garbled_points():
    with pytest.raises(MeasureError):
        obuf.worst_duty([])
    with pytest.raises(MeasureError):
        obuf.worst_duty([0.5, np.nan])


def test_deck_drives_through_the_source_and_loads_the_output():
    lines = (Path(obuf.__file__).parent / "obuf.sp").read_text().splitlines()
    assert "Rsrc SRC DRV 50" in lines
    assert "xbuf IN OUT VDD VREG VSS obuf" in lines
    assert "Cload OUT VSS 20f" in lines
