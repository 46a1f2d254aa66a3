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


def test_line_load_scales_with_the_period():
    assert band.line_load(0, 3.2e9) == pytest.approx(band.LINE_LOAD[0])
    assert band.line_load(0, 4.0e9) == pytest.approx(0.8 * band.LINE_LOAD[0])
    assert band.line_load(3, 2.5e9) == pytest.approx(1.28 * band.LINE_LOAD[3])
    with pytest.raises(ValueError):
        band.line_load(4, 3.2e9)
    with pytest.raises(ValueError):
        band.line_load(0, 0)


def tap_waves(t, vreg, high=1.0, low=0.0):
    full = clock(t, 10e-12, vreg)
    short = low * vreg + (high - low) * clock(t, 30e-12, vreg)
    return {"L": (t, full), "P3": (t, short)}


def test_swing_failures_name_the_short_tap():
    t = np.arange(0, 10 * PERIOD, 1e-12)
    assert band.swing_failures(tap_waves(t, 0.5), 5 * PERIOD, 0.5) == []
    assert band.swing_failures(tap_waves(t, 0.5, high=0.85), 5 * PERIOD, 0.5) == ["P3"]
    assert band.swing_failures(tap_waves(t, 0.5, low=0.15), 5 * PERIOD, 0.5) == ["P3"]
    # a tap that swings fully only before start still fails
    assert band.swing_failures(tap_waves(t, 0.5), 10 * PERIOD, 0.5) == ["L", "P3"]


def test_quadrature_delay_rejects_a_tap_without_full_swing(tmp_path):
    t = np.arange(0, 10 * PERIOD, 1e-12)
    l, p2 = clock(t, 10e-12, 0.5), clock(t, 88e-12, 0.5)
    p5 = 0.1 + 0.6 * clock(t, 200e-12, 0.5)
    path = write_waves(tmp_path / "taps.txt", [(t, l), (t, p2), (t, p5), (t, np.full_like(t, 0.5))])
    with pytest.raises(MeasureError):
        band.quadrature_delay(path, taps=("L", "P2", "P5"))
    full = write_waves(tmp_path / "full.txt", [(t, l), (t, p2), (t, clock(t, 200e-12, 0.5)), (t, np.full_like(t, 0.5))])
    delay, _ = band.quadrature_delay(full, taps=("L", "P2", "P5"))
    assert delay == pytest.approx(78e-12, abs=0.1e-12)


def table(shift=0.0):
    return {band_: {0: (80 + 20 * band_ + shift) * 1e-12, 6: (76 + 20 * band_ + shift) * 1e-12,
                    121: (44 + 16 * band_ + shift) * 1e-12, 127: (43 + 16 * band_ + shift) * 1e-12}
            for band_ in band.BANDS}


def test_range_figures_read_each_edge_at_its_own_frequency():
    figures = band.range_figures({band.SLOW_HZ: table(6.0), band.FAST_HZ: table()})
    # slow: band 3 at code 6 is 142 ps at 2.5 GHz; fast: band 0 at code 121 is 44 ps at 4 GHz
    assert figures["slow_margin_ps"] == pytest.approx(42.0)
    assert figures["fast_margin_ps"] == pytest.approx(18.5)
    swapped = band.range_figures({band.SLOW_HZ: table(), band.FAST_HZ: table(6.0)})
    assert swapped["slow_margin_ps"] == pytest.approx(36.0)
    assert swapped["fast_margin_ps"] == pytest.approx(12.5)


def test_range_figures_take_the_least_overlap_at_the_slow_edge():
    narrow_low = table()
    narrow_low[0][6] = 62e-12
    narrow_high = table()
    narrow_high[2][6] = 94e-12
    # band 0 at code 6 against band 1 at code 121: 2 ps shared over the 18 ps span of band 0
    low = band.range_figures({band.SLOW_HZ: narrow_low, band.FAST_HZ: table()})["overlap_pct"]
    assert low == pytest.approx(100 * 2 / 18)
    # band 2 at code 6 against band 3 at code 121: 2 ps shared over the 18 ps span of band 2
    high = band.range_figures({band.SLOW_HZ: narrow_high, band.FAST_HZ: table()})["overlap_pct"]
    assert high == pytest.approx(100 * 2 / 18)
    assert band.range_figures({band.SLOW_HZ: table(), band.FAST_HZ: narrow_low})["overlap_pct"] == pytest.approx(50.0)


def test_search_passes_a_band_shorter_than_the_quarter_period():
    assert band.search_passes({6: 60e-12, 121: 40e-12}, 62.5e-12)
    assert not band.search_passes({6: 65e-12, 121: 40e-12}, 62.5e-12)
    assert band.search_passes({121: 40e-12}, 62.5e-12)
    assert band.search_passes({6: float("nan")}, 62.5e-12)


def test_range_figures_need_both_frequencies():
    with pytest.raises(MeasureError):
        band.range_figures({band.SLOW_HZ: table()})
    missing = table()
    del missing[3][6]
    figures = band.range_figures({band.SLOW_HZ: missing, band.FAST_HZ: table()})
    assert np.isnan(figures["slow_margin_ps"])
    assert figures["fast_margin_ps"] == pytest.approx(18.5)


def test_preset_deck_runs_the_chosen_points_in_order(tmp_path):
    deck = band.preset_deck(tmp_path, 0.7, 4.0e9, [4, 5, 6, 7])
    markers = [line for line in deck.splitlines() if line.startswith("echo preset_point")]
    assert markers == [f"echo preset_point {k}" for k in range(4)]
    # band 1 at 4 GHz: BT1 high only, and the line load of band 1 scaled to the shorter period
    assert deck.count("alterparam rline=98.4") == 4
    assert deck.count("alterparam bt1=0.7") == 4
    assert "alterparam bt2=0.7" not in deck
    # codes 0, 6, 121 and 127 close fine taps 0, 6, 7 and 1
    closed = [line for line in deck.splitlines() if line.startswith("alterparam fb") and line.endswith("=0")]
    assert closed == ["alterparam fb0=0", "alterparam fb6=0", "alterparam fb7=0", "alterparam fb1=0"]
    every = band.preset_deck(tmp_path, 0.7, 2.5e9)
    assert every.count("echo preset_point") == len(band.points())
    assert every == band.preset_deck(tmp_path, 0.7, 2.5e9, range(len(band.points())))


@pytest.mark.parametrize("indices", [[16], [-1], [0, 2.0]])
def test_preset_deck_rejects_unknown_points(tmp_path, indices):
    with pytest.raises(ValueError):
        band.preset_deck(tmp_path, 0.7, 4.0e9, indices)


def test_line_deck_keeps_only_the_written_vectors(tmp_path):
    presets = {index: {"vreg": 0.45, "vref": 0.44, "xdac.t16": 0.55} for index in range(len(band.points()))}
    lines = band.deck(tmp_path, 0.7, presets, band.FAST_HZ, [0, 1]).splitlines()
    saved = [line.split()[1:] for line in lines if line.startswith(".save")]
    written = [line.split()[2:] for line in lines if line.startswith("wrdata")]
    assert saved == [[f"v({net})" for net in band.TAPS] + ["v(VREG)"]]
    assert written == saved * 2


def test_fast_presets_follow_band_search(tmp_path, monkeypatch):
    runs, seen = [], {}

    def run(deck, folder, name, minutes):
        runs.append((name, deck.count("echo preset_point")))
        return {}, 1.0

    def read_presets(log, vdd, count):
        assert log.name == f"{runs[-1][0]}.log"
        return {marker: {"vreg": 0.40 + 0.01 * len(runs) + 0.001 * marker} for marker in range(count)}

    def run_points(folder, vdd, presets, frequency, indices):
        seen.update({index: presets[index]["vreg"] for index in indices})
        # band 0 is shorter than the quarter period at code 6, band 1 reaches it
        return {index: (60e-12 if index < 4 else 70e-12) for index in indices}, 0, 2.0

    monkeypatch.setattr(band.ngspice, "run", run)
    monkeypatch.setattr(band, "read_presets", read_presets)
    monkeypatch.setattr(band, "run_points", run_points)
    delay, unworking, window, cpu = band.run_frequency(tmp_path, 0.7, band.FAST_HZ)
    assert runs == [("preset_4ghz_band0", 4), ("preset_4ghz_band1", 4)]
    assert sorted(seen) == list(range(8))
    assert seen[4] == pytest.approx(0.42) and seen[7] == pytest.approx(0.423)
    assert window == pytest.approx((0.41, 0.413))
    assert cpu == pytest.approx(6.0)
    assert sorted(delay[1]) == list(band.CODES) and delay[2] == {}


def test_fast_presets_refuse_a_missing_point(tmp_path, monkeypatch):
    log_text = "preset_point 0\nvref = 0.44\nvreg = 0.45\n"

    def run(deck, folder, name, minutes):
        (folder / f"{name}.log").write_text(log_text)
        return {}, 1.0

    monkeypatch.setattr(band.ngspice, "run", run)
    with pytest.raises(MeasureError):
        band.run_frequency(tmp_path, 0.7, band.FAST_HZ)
