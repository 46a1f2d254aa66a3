import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import psrr  # noqa: E402
from habqdll.measure import MeasureError  # noqa: E402

RIPPLE = 100e6
T = np.sort(np.concatenate([np.linspace(0, 40e-9, 20001), np.linspace(1e-9, 39e-9, 777)]))


def test_tone_amplitude_ignores_offset_drift_and_clock():
    v = 0.5 + 2e3 * T * 1e-6 + 0.4e-3 * np.sin(2 * np.pi * RIPPLE * T + 0.7) \
        + 3e-3 * np.sin(2 * np.pi * 3.2e9 * T)
    assert psrr.tone_pk_pk(T, v, RIPPLE, 12e-9, 2, [3.2e9]) == pytest.approx(0.8e-3, rel=2e-3)


def test_tone_amplitude_sees_only_its_own_frequency():
    v = 15e-3 * np.sin(2 * np.pi * 2 * RIPPLE * T) + 5e-3 * np.cos(2 * np.pi * 6.4e9 * T)
    assert psrr.tone_pk_pk(T, v, RIPPLE, 12e-9, 2, [3.2e9, 6.4e9]) < 1e-6
    assert psrr.tone_pk_pk(T, 15e-3 * np.sin(2 * np.pi * RIPPLE * T), RIPPLE, 12e-9, 2) == pytest.approx(30e-3, rel=1e-3)


@pytest.mark.parametrize("start, periods", [(30e-9, 2), (-1e-9, 1), (12e-9, 0)])
def test_a_window_outside_the_waveform_fails(start, periods):
    with pytest.raises(MeasureError):
        psrr.tone_pk_pk(T, np.zeros_like(T), RIPPLE, start, periods)


def test_garbled_waveform_fails():
    v = np.sin(2 * np.pi * RIPPLE * T)
    v[100] = np.nan
    with pytest.raises(MeasureError):
        psrr.tone_pk_pk(T, v, RIPPLE, 12e-9, 2)
    with pytest.raises(MeasureError):
        psrr.tone_pk_pk(T[::-1], v, RIPPLE, 12e-9, 2)


def test_figures_and_worst_rejection():
    figures = psrr.psrr_figures({"top": (30e-3, 0.3e-3), "mid": (30e-3, 0.6e-3), "bottom": (30e-3, 0.03e-3)})
    assert figures["vreg_ripple_mv_top"] == pytest.approx(0.3)
    assert figures["vreg_ripple_mv_mid"] == pytest.approx(0.6)
    assert figures["psrr_db_worst"] == pytest.approx(20 * np.log10(50))


@pytest.mark.parametrize("top, bottom", [(0.9e-3, 0.1e-3), (0.1e-3, 0.9e-3)])
def test_worst_rejection_in_either_order(top, bottom):
    figures = psrr.psrr_figures({"top": (30e-3, top), "mid": (30e-3, 0.5e-3), "bottom": (30e-3, bottom)})
    assert figures["psrr_db_worst"] == pytest.approx(20 * np.log10(30 / 0.9))


@pytest.mark.parametrize("ripple", [{"top": (30e-3, 1e-3), "mid": (30e-3, 1e-3)},
                                    {"top": (30e-3, 1e-3), "mid": (30e-3, 0), "bottom": (30e-3, 1e-3)},
                                    {"top": (30e-3, 1e-3), "mid": (30e-3, np.nan), "bottom": (30e-3, 1e-3)}])
def test_missing_or_empty_ripple_fails(ripple):
    with pytest.raises(MeasureError):
        psrr.psrr_figures(ripple)


def test_transient_start_presets_blocks_and_complementary_taps(monkeypatch):
    state = {"VREG": 0.45, "VREF": 0.44, "xldo.PG": 0.3}
    monkeypatch.setattr(psrr, "line_present", lambda: True)
    lines, mode = psrr.transient_start(state)
    assert mode == " uic"
    assert lines[0].startswith(".ic ") and "v(xldo.PG)=0.3" in lines[0]
    assert "v(L)=0 " in lines[1] and "v(LB)=0.45" in lines[1] and "v(P0)=0.45" in lines[1]
    with pytest.raises(KeyError):
        psrr.transient_start({"VREF": 0.44})
    monkeypatch.setattr(psrr, "line_present", lambda: False)
    lines, mode = psrr.transient_start(state)
    assert mode == "" and lines[0].startswith(".nodeset ")


AC_LOG = "ripple_dc_vreg 0.4896\nripple_gain_vreg 0.0215\nripple_gain_vref 0.0060\n"


def test_ac_values_read_vreg_and_vref_apart():
    values = psrr.ac_values("Circuit: x\n" + AC_LOG + "habqdll_done\n")
    assert values == {"dc_vreg": pytest.approx(0.4896), "gain_vreg": pytest.approx(0.0215),
                      "gain_vref": pytest.approx(0.0060)}


@pytest.mark.parametrize("log", [AC_LOG.replace("ripple_gain_vreg 0.0215\n", ""),
                                 AC_LOG.replace("0.0215", "nan"), AC_LOG.replace("0.0215", "-0.0215"),
                                 AC_LOG.replace("0.0215", "0.02x"), ""])
def test_missing_or_garbled_ac_values_fail(log):
    with pytest.raises(MeasureError):
        psrr.ac_values(log)


def test_ac_deck_puts_the_unit_source_on_vdd_and_the_load_on_vreg(tmp_path):
    text = psrr.ac_deck(tmp_path, 64, {"VREG": 0.49, "VREF": 0.49}, 175.2)
    assert "Vdd VDD 0 dc {vdd} ac 1" in text
    assert "Rload VREG 0 175.2" in text
    assert "ac lin 1 1e+08 1e+08" in text and "mag(v(vreg))" in text


def test_ac_ripple_needs_a_load_for_every_code(tmp_path):
    with pytest.raises(MeasureError):
        psrr.ac_ripple(tmp_path, (0, 64, 127), (170.0, 171.0))
    with pytest.raises(MeasureError):
        psrr.ac_ripple(tmp_path, (0, 64), (170.0, 0.0))
