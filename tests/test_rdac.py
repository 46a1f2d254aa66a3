import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import rdac  # noqa: E402
from habqdll.measure import MeasureError  # noqa: E402


def closed(code):
    coarse, fine = rdac.selects(code)
    return [k for k, on in enumerate(coarse) if on], [k for k, on in enumerate(fine) if on]


def test_selects_follow_the_segmented_code():
    assert closed(0) == ([0, 1], [0])
    assert closed(7) == ([0, 1], [7])
    assert closed(8) == ([1, 2], [8])
    assert closed(15) == ([1, 2], [1])
    assert closed(16) == ([2, 3], [0])
    assert closed(127) == ([15, 16], [1])


def test_every_code_closes_two_coarse_and_one_fine_switch():
    for code in range(rdac.CODES):
        coarse, fine = closed(code)
        assert len(coarse) == 2 and coarse[1] == coarse[0] + 1
        assert len(fine) == 1


@pytest.mark.parametrize("code", [-1, 128, 3.0, "7", None])
def test_a_code_out_of_range_or_garbled_fails(code):
    with pytest.raises(ValueError):
        rdac.selects(code)


def select_run(tmp_path, deck, read, code=None):
    """The select drivers of a bench deck alone, VDD at 1 V, with read in place of the VREF read: the
    closed pins of each code as two bit masks (coarse, fine) from ngspice."""
    lines, skip = [], False
    for line in (ROOT / "benches" / f"{deck}.sp").read_text().splitlines():
        head = line.split()[0].lower() if line.split() else ""
        if head in ("xdac", ".nodeset", ".include") or (skip and head == "+"):
            skip = head != ".include"
            continue
        skip = False
        lines.append(line)
    masks = [" + ".join(f"(v({pin}{k}) lt 0.5)*{2 ** k}" for k in range(count)) for pin, count in (("sb", 17), ("fb", 9))]
    echo = f"let coarse = {masks[0]}\nlet fine = {masks[1]}\necho select_point $&code $&coarse $&fine\n"
    text, count = re.subn(read, lambda match: echo, "\n".join(lines) + "\n", flags=re.S)
    assert count == 1
    text = text.replace("\n", "\n.param vdd=1" + ("" if code is None else f" code={code}") + "\n", 1)
    if code is not None:
        text = text.replace(".control\nop\n", ".control\nop\nlet code = " + str(code) + "\n")
    (tmp_path / "select.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", "select.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    points = {}
    for line in result.stdout.splitlines():
        if line.startswith("select_point "):
            number, coarse, fine = (int(float(word)) for word in line.split()[1:])
            points[number] = ([k for k in range(17) if coarse >> k & 1], [k for k in range(9) if fine >> k & 1])
    return points


def test_the_sweep_deck_closes_the_switches_of_every_code(tmp_path):
    points = select_run(tmp_path, "rdac_sweep", r"let vr = v\(vref\)\n")
    assert sorted(points) == list(range(rdac.CODES))
    assert all(points[code] == closed(code) for code in range(rdac.CODES))


@pytest.mark.parametrize("code", [0, 7, 8, 15, 62, 65, 127])
def test_the_operating_point_deck_closes_the_switches_of_its_code(tmp_path, code):
    points = select_run(tmp_path, "rdac_op", r"foreach node.*?\nend\n", code)
    assert points == {code: closed(code)}


def ramp(lsb=1.1e-3, start=0.42):
    return start + lsb * np.arange(rdac.CODES)


def test_figures_of_an_ideal_ramp():
    figures = rdac.dac_figures(ramp())
    assert figures["vref_min_v"] == pytest.approx(0.42)
    assert figures["vref_max_v"] == pytest.approx(0.42 + 127 * 1.1e-3)
    assert figures["dac_lsb_mv"] == pytest.approx(1.1, rel=1e-9)
    assert figures["dac_dnl_lsb"] == pytest.approx(0, abs=1e-9)
    assert figures["dac_monotonic"] == 1


@pytest.mark.parametrize("first, second, worst", [(0.6, -0.8, -0.8), (-0.8, 0.6, -0.8), (0.9, -0.3, 0.9), (-0.3, 0.9, 0.9)])
def test_worst_dnl_keeps_its_sign_in_either_order(first, second, worst):
    steps = np.full(rdac.CODES - 1, 1.0)
    steps[20] += first
    steps[90] += second
    steps[50] -= first + second
    vref = 0.42 + 1e-3 * np.concatenate([[0], np.cumsum(steps)])
    assert rdac.dac_figures(vref)["dac_dnl_lsb"] == pytest.approx(worst, abs=1e-9)


def test_a_falling_step_is_not_monotonic():
    vref = ramp()
    vref[40] = vref[39] - 0.1e-3
    figures = rdac.dac_figures(vref)
    assert figures["dac_monotonic"] == 0
    assert figures["dac_dnl_lsb"] < -1


@pytest.mark.parametrize("vref", [ramp()[:-1], np.append(ramp()[:-1], np.nan), ramp()[::-1], []])
def test_a_short_garbled_or_falling_sweep_fails(vref):
    with pytest.raises(MeasureError):
        rdac.dac_figures(vref)


def test_read_points_needs_every_code():
    log = "\n".join(f"dac_point {code} {0.42 + code * 1e-3:.6g}" for code in range(rdac.CODES))
    assert rdac.read_points(log)[5] == pytest.approx(0.425)
    with pytest.raises(MeasureError):
        rdac.read_points(log.replace("dac_point 64 ", "dac_point x "))


T = np.linspace(0, 40e-9, 40001)


def test_settling_of_a_first_order_step():
    tau = 1e-9
    v = np.where(T < 5e-9, 0.0, 1e-3 * (1 - np.exp(-(T - 5e-9) / tau)))
    settle, final = rdac.settling_time(T, v, 5e-9, 40e-9, 0.1e-3)
    assert settle == pytest.approx(tau * np.log(10), rel=2e-3)
    assert final == pytest.approx(1e-3, rel=1e-6)


def test_a_waveform_still_moving_at_the_end_fails():
    with pytest.raises(MeasureError):
        rdac.settling_time(T, 1e-3 * T / T[-1], 5e-9, 40e-9, 0.01e-3)


@pytest.mark.parametrize("start, end, band", [(-1e-9, 10e-9, 1e-4), (5e-9, 50e-9, 1e-4), (5e-9, 10e-9, 0)])
def test_a_window_outside_the_waveform_fails(start, end, band):
    with pytest.raises(MeasureError):
        rdac.settling_time(T, np.zeros_like(T), start, end, band)


WINDOW_LOG = """\
window_vref bottom 4.470e-01
window_vref top 5.301e-01
window_vreg bottom 4.482e-01
window_vreg top 5.296e-01
"""


def test_window_levels_read_both_ends():
    assert rdac.window_levels(WINDOW_LOG) == {"bottom": pytest.approx(0.447), "top": pytest.approx(0.5301)}
    assert rdac.regulator_levels(WINDOW_LOG) == {"bottom": pytest.approx(0.4482), "top": pytest.approx(0.5296)}


@pytest.mark.parametrize("log", ["", "window_vref bottom 4.47e-01\n", "window_vref top x\nwindow_vref bottom 0.4\n"])
def test_window_levels_of_a_short_or_garbled_log_fail(log):
    with pytest.raises((MeasureError, ValueError)):
        rdac.window_levels(log)


def test_regulator_levels_need_both_ends():
    with pytest.raises(MeasureError):
        rdac.regulator_levels("window_vreg top 0.53\n")


def test_window_figures_take_the_larger_of_worst_and_three_sigma():
    nominal = {"bottom": 0.447, "top": 0.530}
    # bottom shifts alternate +-2 mV (3 sigma about 6.3 mV); top holds one 9 mV outlier
    seeds = [{"bottom": 0.447 + (2e-3 if k % 2 else -2e-3), "top": 0.530 + (9e-3 if k == 5 else 0.0)} for k in range(12)]
    figures = rdac.window_figures(nominal, seeds)
    assert figures["window_bottom_mv"] == pytest.approx(447.0)
    assert figures["window_top_mv"] == pytest.approx(530.0)
    assert figures["window_mismatch_mv"] == pytest.approx(9.0)
    low = [{"bottom": seed["bottom"], "top": 0.530} for seed in seeds]
    assert rdac.window_figures(nominal, low)["window_mismatch_mv"] == pytest.approx(3 * 2e3 * np.sqrt(12 / 11) * 1e-3)


def test_window_figures_need_twelve_seeds():
    nominal = {"bottom": 0.447, "top": 0.530}
    with pytest.raises(ValueError):
        rdac.window_figures(nominal, [nominal] * 11)


def test_operating_point_values_are_read_in_any_case():
    log = "node_value vref 0.494759\nnode_value xdac.t16 0.553047\nnode_value xdac.mir 5.3e-01\n"
    assert rdac.read_values(log, ["VREF", "xdac.T16", "xdac.MIR"]) == {"VREF": 0.494759, "xdac.T16": 0.553047,
                                                                    "xdac.MIR": 0.53}
    with pytest.raises(MeasureError):
        rdac.read_values(log, ["VREF", "xdac.T0"])
    with pytest.raises(MeasureError):
        rdac.read_values("node_value vref garbled\n", ["VREF"])


def test_seed_cells_draw_mismatch_only_for_a_seed():
    plain = rdac.seed_cells(0)
    drawn = rdac.seed_cells(3)
    assert "delvtrand=0.000000e+00" in plain
    assert ".subckt rdac_seed " in drawn and ".subckt ldo_seed " in drawn
    offsets = [float(word.split("=")[1]) for word in drawn.split() if word.startswith("delvtrand=")]
    assert len(offsets) > 30 and np.std(offsets) > 1e-3
    assert drawn == rdac.seed_cells(3)


def sequence_levels(tmp_path, deck, codes, first=2e-9, spacing=4e-9):
    """The select drivers of a code-sequence deck alone, VDD at 1 V: the closed pins in the middle of
    each code's hold, from an ngspice transient."""
    pins = [f"SB{k}" for k in range(17)] + [f"FB{k}" for k in range(9)]
    stop = first + (len(codes) - 1) * spacing
    lines, skip = [], False
    for line in (ROOT / "benches" / f"{deck}.sp").read_text().splitlines():
        head = line.split()[0].lower() if line.split() else ""
        if head == ".include" or head.startswith(("x", "n")) or (skip and head == "+"):
            skip = head != ".include"
            continue
        skip = False
        lines.append(line)
    values = " ".join(f"c{index}={code}" for index, code in enumerate(codes))
    text = "\n".join(lines).replace("\n", f"\n.param vdd=1 cwire=1e-16 {values} first={first} spacing={spacing} "
                                          f"tstop={stop}\n", 1)
    text = re.sub(r"\.control\n.*?\.endc", ".control\nrun\nwrdata pins.txt " + " ".join(f"v({pin})" for pin in pins)
                  + "\n.endc", text, flags=re.S)
    text = re.sub(r"uic\n", "\n", text)
    (tmp_path / "sequence.sp").write_text(text)
    subprocess.run(["ngspice", "-b", "sequence.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    data = np.loadtxt(tmp_path / "pins.txt", ndmin=2)
    t = data[:, 0]
    result = []
    for index in range(len(codes)):
        middle = first / 2 if index == 0 else first + (index - 0.5) * spacing
        low = [pin for k, pin in enumerate(pins) if np.interp(middle, t, data[:, 2 * k + 1]) < 0.5]
        result.append(([int(pin[2:]) for pin in low if pin.startswith("SB")],
                       [int(pin[2:]) for pin in low if pin.startswith("FB")]))
    return result


@pytest.mark.parametrize("deck, codes", [("rdac_steps", [0, 7, 8, 15, 64, 127]), ("ldo_step", [63, 64, 63]),
                                         ("ldo_step", [126, 127, 16])])
def test_a_step_deck_holds_each_code_of_its_sequence(tmp_path, deck, codes):
    assert sequence_levels(tmp_path, deck, codes) == [closed(code) for code in codes]
