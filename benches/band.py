#!/usr/bin/env python3
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

from habqdll import measure, ngspice

PERIOD = 312.5e-12
EDGE = 25e-12
BANDS = (0, 1, 2, 3)
CODES = (0, 6, 121, 127)
CYCLES = 10
STEP = "2p"
# resistance that draws the running line's current from VREG, by band
LINE_LOAD = {0: 10e3, 1: 7.5e3, 2: 6e3, 3: 5e3}
SETTLE_SPREAD = 0.5e-12

# external gate pairs on each line output (mixer LO and RF buffers, sampler, interpolator selects)
LOADS = {"L": 2, "LB": 1, "P1": 2, "P2": 2, "P3": 2, "P4": 1, "P5": 1, "P6": 2, "P7": 1, "P0": 1}
# nets held by sources, which take no preset
DRIVEN = ({"vdd", "ckp", "ckn", "en", "bt1", "bt2", "bt3"} | {f"sb{k}" for k in range(17)}
          | {f"fb{j}" for j in range(9)})


def dac_selects(code):
    """Coarse and fine selects of the reference DAC for a code, as (closed SB indices, closed FB index)."""
    if not isinstance(code, (int, np.integer)) or not 0 <= code <= 127:
        raise ValueError(f"DAC code {code!r} is outside 0 to 127")
    segment, fine = code >> 3, code & 7
    tap = fine if segment % 2 == 0 else 8 - fine
    return (segment, segment + 1), tap


def select_levels(code, vdd):
    """Levels of SB0..SB16 and FB0..FB8 (active low) for a code."""
    closed, tap = dac_selects(code)
    levels = {f"sb{k}": 0.0 if k in closed else vdd for k in range(17)}
    levels.update({f"fb{j}": 0.0 if j == tap else vdd for j in range(9)})
    return levels


def band_levels(band, vdd):
    """Thermometer levels of BT1..BT3 for a band."""
    if band not in BANDS:
        raise ValueError(f"band {band!r} is outside 0 to 3")
    return {f"bt{k}": vdd if k <= band else 0.0 for k in (1, 2, 3)}


def quadrature_delay(path, period=PERIOD, count=4):
    """Settled L-to-P2 rising delay from a wrdata file of v(L), v(P2), v(VREG), with the mean VREG.

    Only the last count + 1 cycles are used, so that start-up edges are left out. The threshold is
    half of VREG there. A delay spread above SETTLE_SPREAD means the point has not settled.
    """
    waves = measure.read_wrdata(path, ["L", "P2", "VREG"])
    t, vreg = waves["VREG"]
    tail = t >= t[-1] - (count + 1) * period
    if t[-1] - t[0] < (count + 2) * period or np.count_nonzero(tail) < 8 * (count + 1):
        raise measure.MeasureError(f"{path}: too short for {count} settled cycles")
    level = 0.5 * float(np.mean(vreg[tail]))
    if not 0.15 < level < 0.5:
        raise measure.MeasureError(f"{path}: VREG of {2 * level:.3f} V is outside the line's range")
    delay, spread = measure.settled_delay(t[tail], waves["L"][1][tail], waves["P2"][1][tail], level,
                                          count=count, edge="rise", period=period)
    if spread > SETTLE_SPREAD:
        raise measure.MeasureError(f"{path}: delay moves by {spread * 1e12:.2f} ps over {count} cycles")
    return delay, 2 * level


def band_spans(delay, slow_guard=6, fast_guard=121):
    """Delay span of each band between its guard codes."""
    return {band: delay[band][slow_guard] - delay[band][fast_guard] for band in sorted(delay)
            if slow_guard in delay[band] and fast_guard in delay[band]}


def tap_start(vreg):
    """Complementary start levels of the line outputs: L and P1 to P4 low, LB, P5 to P7 and P0 at VREG."""
    if not vreg > 0:
        raise ValueError(f"VREG of {vreg!r} V gives the line no start levels")
    return {net: 0.0 if net in ("L", "P1", "P2", "P3", "P4") else vreg for net in LOADS}


def points():
    return [(band, code) for band in BANDS for code in CODES]


def common_lines(vdd):
    half = PERIOD / 2 - EDGE
    lines = [
        "",
        "* supply and input clock",
        "Vvdd VDD 0 {vdd}",
        f"Vckp CKP 0 pulse(0.3 0.6 0 {EDGE} {EDGE} {half} {PERIOD})",
        f"Vckn CKN 0 pulse(0.6 0.3 0 {EDGE} {EDGE} {half} {PERIOD})",
        "Rckp CKP CKIN_P 50",
        "Rckn CKN CKIN_N 50",
        "",
        "* logic outputs",
        "Ven EN 0 {vdd}",
    ]
    lines += [f"Vsb{k} SB{k} 0 {{sb{k}}}" for k in range(17)]
    lines += [f"Vfb{j} FB{j} 0 {{fb{j}}}" for j in range(9)]
    lines += [f"Vbt{k} BT{k} 0 {{bt{k}}}" for k in (1, 2, 3)]
    lines += [f".param sb{k}={vdd:g}" for k in range(17)]
    lines += [f".param fb{j}={vdd:g}" for j in range(9)]
    lines += [f".param bt{k}=0" for k in (1, 2, 3)]
    sb = " ".join(f"SB{k}" for k in range(17))
    fb = " ".join(f"FB{j}" for j in range(9))
    lines += [
        "",
        "* receiver, reference and regulator",
        "Xrx CKIN_P CKIN_N CK CKB CKD VDD VREG 0 rx",
        f"Xdac {sb} {fb} EN VREF VDD 0 rdac",
        "Xldo VREF EN VREG VDD 0 ldo",
        "",
        "* divider clock input on CKD",
        "Nckd_n CKDX CKD 0 0 nmos_rvt nfin=5",
        "Nckd_p CKDX CKD VDD VDD pmos_rvt nfin=4",
        "Cw_CKDX CKDX 0 {cwire}",
    ]
    return lines


def alter_lines(band, code, vdd):
    levels = select_levels(code, vdd)
    levels.update(band_levels(band, vdd))
    return [f"alterparam {name}={value:g}" for name, value in levels.items()]


def preset_deck(folder, vdd):
    """Operating points of receiver, DAC and regulator at every code, without the line."""
    lines = ["* band presets"] + ngspice.header(folder) + common_lines(vdd)
    # A static line draws no current, and the pass device's leakage alone would then lift VREG
    # above the window. The resistor stands in for the running line during the operating point.
    lines += ["", "* running line current", "Rline VREG 0 {rline}", f".param rline={LINE_LOAD[0]:g}"]
    lines += ["", ".control"]
    for index, (band, code) in enumerate(points()):
        lines += alter_lines(band, code, vdd) + [f"alterparam rline={LINE_LOAD[band]:g}", "reset", "op",
                                                 f"echo preset_point {index}", "print all"]
    lines += ["echo habqdll_done", ".endc", ".end"]
    return "\n".join(lines) + "\n"


PRESET_LINE = re.compile(r"^\s*([\w.]+)\s*=\s*([-+0-9.eE]+)\s*$")


def read_presets(log, vdd, count):
    """Node voltages after each 'preset_point N' marker of the preset run's log, for points 0 to count - 1."""
    presets = {}
    current = None
    for line in Path(log).read_text().splitlines():
        if line.startswith("preset_point"):
            current = presets.setdefault(int(line.split()[1]), {})
            continue
        match = PRESET_LINE.match(line)
        if current is not None and match and "#" not in match.group(1):
            current[match.group(1).lower()] = float(match.group(2))
    for index in range(count):
        nodes = presets.get(index, {})
        if "vreg" not in nodes or "vref" not in nodes:
            raise measure.MeasureError(f"{log}: no operating point for point {index}")
        if not 0.5 * vdd < nodes["vreg"] < 0.9 * vdd:
            raise measure.MeasureError(f"{log}: VREG {nodes['vreg']:.3f} V at point {index} is outside the window")
    return presets


def deck(folder, vdd, presets):
    """Line transients at every point, each started from its own preset."""
    free = sorted(set.intersection(*(set(nodes) for nodes in presets.values())) - DRIVEN)
    lines = ["* band"] + ngspice.header(folder) + common_lines(vdd)
    lines += ["", "* line", "Xline CK CKB L LB P0 P1 P2 P3 P4 P5 P6 P7 BT1 BT2 BT3 VREG 0 dline", "",
              "* external gate pairs"]
    for net, count in LOADS.items():
        for k in range(count):
            node = f"E{net}{k}"
            lines += [f"Nload_{net}{k}_n {node} {net} 0 0 nmos_rvt nfin=2",
                      f"Nload_{net}{k}_p {node} {net} VREG VREG pmos_rvt nfin=2",
                      f"Cw_{node} {node} 0 {{cwire}}"]
    lines += ["", "* presets"]
    lines += [f".param ic{k}=0" for k in range(len(free))]
    lines += [f".ic v({node})={{ic{k}}}" for k, node in enumerate(free)]
    # The line starts with complementary rails. From all nodes at VSS both rails of every stage
    # rise together, and at the slow end of band 3 the line takes tens of cycles to shed that start.
    lines += [f".param ic_{net.lower()}=0" for net in LOADS]
    lines += [".ic " + " ".join(f"v({net})={{ic_{net.lower()}}}" for net in LOADS)]
    lines += ["", ".options method=trap", f".tran {STEP} {CYCLES * PERIOD:.6g} uic", "", ".control"]
    for index, (band, code) in enumerate(points()):
        lines += alter_lines(band, code, vdd)
        lines += [f"alterparam ic{k}={presets[index][node]:.6g}" for k, node in enumerate(free)]
        lines += [f"alterparam ic_{net.lower()}={value:.6g}" for net, value in tap_start(presets[index]["vreg"]).items()]
        lines += ["reset", "run", f"wrdata point{index}.txt v(L) v(P2) v(VREG)", "destroy all"]
    lines += ["echo habqdll_done", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def main():
    point = ngspice.corner()
    folder = ngspice.workdir(f"band_{point['name']}_{point['temp']:g}")
    for old in folder.glob("point*.txt"):
        old.unlink()
    _, cpu_preset = ngspice.run(preset_deck(folder, point["vdd"]), folder, "band_preset", minutes=10)
    presets = read_presets(folder / "band_preset.log", point["vdd"], len(points()))
    _, cpu = ngspice.run(deck(folder, point["vdd"], presets), folder, "band", minutes=40)
    cpu += cpu_preset

    delay = {band: {} for band in BANDS}
    unsettled = 0
    for index, (band, code) in enumerate(points()):
        try:
            value, vreg = quadrature_delay(folder / f"point{index}.txt")
        except measure.MeasureError as error:
            # a point that does not settle is counted, and the figures that need it are left out
            unsettled += 1
            print(f"band {band} code {code:3d}: {error}", file=sys.stderr)
            continue
        delay[band][code] = value
        print(f"band {band} code {code:3d}: VREG {vreg:.4f} V, L to P2 {value * 1e12:.2f} ps", file=sys.stderr)

    figures = measure.band_figures(delay)
    print(f"unsettled_points = {unsettled}")
    scaled = {"fast_margin_ps": figures["fast_margin"] * 1e12, "slow_margin_ps": figures["slow_margin"] * 1e12,
              "overlap_pct": figures["overlap_pct"], "fast_margin_codes": figures["fast_margin_codes"],
              "slow_margin_codes": figures["slow_margin_codes"]}
    for name, number in scaled.items():
        if np.isfinite(number):
            print(f"{name} = {number:.3f}")
        else:
            print(f"band: {name} is not measured, a point it needs did not settle", file=sys.stderr)
    for band, span in band_spans(delay).items():
        print(f"span_band{band}_ps = {span * 1e12:.3f}")
    print(f"band_cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, measure.MeasureError, ValueError) as error:
        print(f"band: {error}", file=sys.stderr)
        sys.exit(1)
