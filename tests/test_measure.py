import numpy as np
import pytest

from habqdll import measure


def square(t, period, delay, swing=0.5, edge=10e-12):
    """Trapezoid clock with linear edges, rising at delay + k * period."""
    phase = np.mod(t - delay, period)
    rise = np.clip(phase / edge, 0, 1)
    fall = np.clip((phase - period / 2) / edge, 0, 1)
    return swing * (rise - fall)


T = 312.5e-12
TIME = np.arange(0, 10 * T, 0.5e-12)


def test_crossings_rising_and_falling_edges():
    v = square(TIME, T, 20e-12)
    rises = measure.crossings(TIME, v, 0.25, "rise")
    falls = measure.crossings(TIME, v, 0.25, "fall")
    assert rises[:3] == pytest.approx([25e-12, 25e-12 + T, 25e-12 + 2 * T], abs=0.05e-12)
    assert falls[0] == pytest.approx(25e-12 + T / 2, abs=0.05e-12)
    assert measure.crossings(TIME, v, 0.25, "both").size == rises.size + falls.size


def test_delay_of_a_quarter_period():
    reference = square(TIME, T, 20e-12)
    tap = square(TIME, T, 20e-12 + 78.125e-12)
    mean, spread = measure.settled_delay(TIME, reference, tap, 0.25, count=4, period=T)
    assert mean == pytest.approx(78.125e-12, abs=0.05e-12)
    assert spread < 0.05e-12


def test_delay_sign_and_edge_swap_are_seen():
    reference = square(TIME, T, 20e-12)
    late = square(TIME, T, 20e-12 + 100e-12)
    early = square(TIME, T, 20e-12 + 60e-12)
    assert measure.settled_delay(TIME, reference, late, 0.25)[0] == pytest.approx(100e-12, abs=0.1e-12)
    assert measure.settled_delay(TIME, reference, early, 0.25)[0] == pytest.approx(60e-12, abs=0.1e-12)
    falling = measure.settled_delay(TIME, reference, late, 0.25, edge="fall")[0]
    assert falling == pytest.approx(100e-12, abs=0.1e-12)
    mixed = measure.delays(measure.crossings(TIME, reference, 0.25, "rise"),
                           measure.crossings(TIME, late, 0.25, "fall"))
    assert mixed[-1] == pytest.approx(100e-12 + T / 2, abs=0.1e-12)


def test_wrapped_phase_error():
    assert measure.wrapped_phase_error(80e-12, T) == pytest.approx(1.875e-12)
    assert measure.wrapped_phase_error(76e-12, T) == pytest.approx(-2.125e-12)
    assert measure.wrapped_phase_error(78.125e-12 + T, T) == pytest.approx(0, abs=1e-18)
    assert measure.wrapped_phase_error(78.125e-12 - 0.6 * T, T) == pytest.approx(0.4 * T)


def test_missing_edges_fail():
    flat = np.zeros_like(TIME)
    with pytest.raises(measure.MeasureError):
        measure.settled_delay(TIME, square(TIME, T, 0), flat, 0.25)
    with pytest.raises(measure.MeasureError):
        measure.crossings(TIME[::-1], flat, 0.25)
    with pytest.raises(measure.MeasureError):
        measure.crossings(TIME, flat, 0.25, "sideways")


def test_delay_longer_than_a_period_fails():
    reference = square(TIME, T, 0)
    tap = square(TIME, 3 * T, 100e-12)
    with pytest.raises(measure.MeasureError):
        measure.delays(measure.crossings(TIME, reference, 0.25),
                       measure.crossings(TIME, tap, 0.25), period=T)


def bands(shift=0.0):
    # four bands, each spanning 60 ps down to 40 ps of 90-degree delay scaled by band
    table = {}
    for band, scale in enumerate([1.0, 1.3, 1.69, 2.2]):
        table[band] = {0: 62e-12 * scale, 6: 60e-12 * scale, 121: 40e-12 * scale + shift, 127: 39e-12 * scale}
    return table


def test_band_figures_known_answer():
    figures = measure.band_figures(bands())
    assert figures["fast_margin"] == pytest.approx(22.5e-12)
    assert figures["slow_margin"] == pytest.approx(60e-12 * 2.2 - 100e-12)
    # band 2 to 3 is the least: (101.4 - 88) / (101.4 - 67.6)
    assert figures["overlap_pct"] == pytest.approx(100 * 13.4 / 33.8, rel=1e-6)
    assert figures["fast_margin_codes"] == pytest.approx(22.5 / (1 / 6), rel=1e-6)


def test_band_overlap_picks_the_worst_pair_in_either_order():
    table = bands()
    table[1] = {code: value * 1.05 for code, value in table[1].items()}
    low = measure.band_figures(table)["overlap_pct"]
    table = bands()
    table[2] = {code: value / 1.05 for code, value in table[2].items()}
    other = measure.band_figures(table)["overlap_pct"]
    base = measure.band_figures(bands())["overlap_pct"]
    assert low < base and other < base


def test_band_figures_without_a_range_end():
    table = bands()
    del table[3][0]
    figures = measure.band_figures(table)
    assert np.isnan(figures["slow_margin_codes"])
    assert figures["slow_margin"] == pytest.approx(60e-12 * 2.2 - 100e-12)
    assert figures["fast_margin_codes"] == pytest.approx(22.5 / (1 / 6), rel=1e-6)


def test_band_gap_gives_negative_overlap():
    table = bands()
    table[3] = {code: value * 1.5 for code, value in table[3].items()}
    assert measure.band_figures(table)["overlap_pct"] < 0


def test_band_figures_leave_out_what_a_missing_guard_decides():
    table = bands()
    del table[3][6]
    figures = measure.band_figures(table)
    assert np.isnan(figures["slow_margin"]) and np.isnan(figures["overlap_pct"])
    assert figures["fast_margin"] == pytest.approx(22.5e-12)
    table = bands()
    del table[0][121]
    figures = measure.band_figures(table)
    assert np.isnan(figures["fast_margin"]) and np.isnan(figures["overlap_pct"])
    assert np.isfinite(figures["slow_margin"])


def test_band_figures_reject_missing_and_reversed():
    with pytest.raises(measure.MeasureError):
        measure.band_figures({band: {} for band in range(4)})
    table = bands()
    table[0][6], table[0][121] = table[0][121], table[0][6]
    with pytest.raises(measure.MeasureError):
        measure.band_figures(table)
    table = bands()
    table[1][6] = float("nan")
    assert np.isnan(measure.band_figures(table)["overlap_pct"])


def test_read_wrdata(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("0 0.1 0 0.2\n1e-12 0.3 1e-12 0.4\n")
    waves = measure.read_wrdata(path, ["a", "b"])
    assert waves["b"][1][1] == pytest.approx(0.4)
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(path, ["a"])
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(tmp_path / "missing.txt", ["a"])
    path.write_text("0 0.1 0 zz\n1 2 3 4\n")
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(path, ["a", "b"])
