import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import band  # noqa: E402
from habqdll.measure import MeasureError  # noqa: E402

PERIOD = 312.5e-12


def clock(t, delay, high=0.5, duty=0.5, edge=20e-12):
    """Trapezoid clock rising at delay + k * PERIOD."""
    phase = np.mod(t - delay, PERIOD)
    rise = np.clip(phase / edge, 0, 1)
    fall = np.clip((phase - duty * PERIOD) / edge, 0, 1)
    return high * (rise - fall)


def write_waves(path, columns):
    data = np.column_stack([value for pair in columns for value in pair])
    np.savetxt(path, data)
    return path


def waves(tmp_path, p2_delay, cycles=10, vreg=0.5, p2_duty=0.5, drift=0.0):
    t = np.arange(0, cycles * PERIOD, 1e-12)
    l = clock(t, 10e-12, vreg)
    delay = p2_delay + drift * np.floor(t / PERIOD)
    p2 = clock(t, 10e-12 + delay, vreg, duty=p2_duty)
    return write_waves(tmp_path / "point.txt", [(t, l), (t, p2), (t, np.full_like(t, vreg))])


def test_dac_selects_follow_the_segment_order():
    assert band.dac_selects(0) == ((0, 1), 0)
    assert band.dac_selects(8) == ((1, 2), 8)
    assert band.dac_selects(13) == ((1, 2), 3)
    assert band.dac_selects(16) == ((2, 3), 0)
    assert band.dac_selects(127) == ((15, 16), 1)


@pytest.mark.parametrize("code", [-1, 128, 3.5, "7"])
def test_dac_selects_reject_codes_outside_the_range(code):
    with pytest.raises(ValueError):
        band.dac_selects(code)


def test_select_levels_close_two_coarse_and_one_fine_switch():
    levels = band.select_levels(13, 0.7)
    closed = sorted(name for name, value in levels.items() if value == 0)
    assert closed == ["fb3", "sb1", "sb2"]
    assert len(levels) == 26
    assert all(value == 0.7 for name, value in levels.items() if name not in closed)


def test_band_levels_are_a_thermometer():
    assert band.band_levels(0, 0.7) == {"bt1": 0.0, "bt2": 0.0, "bt3": 0.0}
    assert band.band_levels(2, 0.7) == {"bt1": 0.7, "bt2": 0.7, "bt3": 0.0}
    assert band.band_levels(3, 0.7) == {"bt1": 0.7, "bt2": 0.7, "bt3": 0.7}
    with pytest.raises(ValueError):
        band.band_levels(4, 0.7)


def test_quadrature_delay_reads_the_rising_edge(tmp_path):
    # P2 has a 40% duty cycle, so a falling-edge reading would be 31 ps longer
    delay, vreg = band.quadrature_delay(waves(tmp_path, 78e-12, p2_duty=0.4))
    assert delay == pytest.approx(78e-12, abs=0.1e-12)
    assert vreg == pytest.approx(0.5)


def test_quadrature_delay_of_a_long_tap(tmp_path):
    delay, _ = band.quadrature_delay(waves(tmp_path, 140e-12))
    assert delay == pytest.approx(140e-12, abs=0.1e-12)


def test_quadrature_delay_rejects_a_drifting_point(tmp_path):
    with pytest.raises(MeasureError):
        band.quadrature_delay(waves(tmp_path, 78e-12, drift=0.5e-12))


def test_quadrature_delay_rejects_a_dead_supply(tmp_path):
    with pytest.raises(MeasureError):
        band.quadrature_delay(waves(tmp_path, 78e-12, vreg=0.1))


def test_quadrature_delay_rejects_a_short_run(tmp_path):
    with pytest.raises(MeasureError):
        band.quadrature_delay(waves(tmp_path, 78e-12, cycles=4))


def test_quadrature_delay_rejects_missing_and_garbled_files(tmp_path):
    with pytest.raises(MeasureError):
        band.quadrature_delay(tmp_path / "absent.txt")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("time v(l)\n0 x 1 2 3 4\n")
    with pytest.raises(MeasureError):
        band.quadrature_delay(garbled)
    t = np.arange(0, 10 * PERIOD, 1e-12)
    short = write_waves(tmp_path / "two.txt", [(t, clock(t, 0)), (t, clock(t, 50e-12))])
    with pytest.raises(MeasureError):
        band.quadrature_delay(short)


def test_band_spans_subtract_the_fast_guard():
    delay = {0: {6: 57e-12, 121: 29e-12}, 1: {6: 80e-12, 121: 39e-12}}
    spans = band.band_spans(delay)
    assert spans[0] == pytest.approx(28e-12)
    assert spans[1] == pytest.approx(41e-12)


PRESET_LOG = """\
preset_point 0
vref = 4.24e-01
vreg = 4.45e-01
xdac.t16 = 5.57e-01
vvdd#branch = -4.9e-04
preset_point 1
vref = 5.50e-01
vreg = 5.70e-01
xdac.t16 = 5.57e-01
"""


def test_read_presets_keeps_node_voltages_by_point(tmp_path):
    log = tmp_path / "preset.log"
    log.write_text(PRESET_LOG)
    presets = band.read_presets(log, 0.7, 2)
    assert presets[0]["vreg"] == pytest.approx(0.445)
    assert presets[1]["vreg"] == pytest.approx(0.570)
    assert presets[1]["xdac.t16"] == pytest.approx(0.557)
    assert not any("#" in name for name in presets[0])


def test_read_presets_rejects_a_missing_point(tmp_path):
    log = tmp_path / "preset.log"
    log.write_text(PRESET_LOG)
    with pytest.raises(MeasureError):
        band.read_presets(log, 0.7, 3)


def test_read_presets_rejects_a_supply_outside_the_window(tmp_path):
    log = tmp_path / "preset.log"
    log.write_text(PRESET_LOG.replace("vreg = 5.70e-01", "vreg = 6.90e-01"))
    with pytest.raises(MeasureError):
        band.read_presets(log, 0.7, 2)


def test_tap_start_gives_complementary_rails():
    levels = band.tap_start(0.45)
    assert [net for net, value in levels.items() if value == 0] == ["L", "P1", "P2", "P3", "P4"]
    assert sorted(net for net, value in levels.items() if value == 0.45) == ["LB", "P0", "P5", "P6", "P7"]
    with pytest.raises(ValueError):
        band.tap_start(0.0)
