#!/usr/bin/env python3
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

from habqdll import measure, ngspice

# the slow edge is read at 2.5 GHz and the fast edge at 4 GHz, and every point runs at both
FREQUENCIES = (2.5e9, 4.0e9)
SLOW_HZ, FAST_HZ = FREQUENCIES
PERIOD = 312.5e-12
EDGE = 25e-12
BANDS = (0, 1, 2, 3)
CODES = (0, 6, 121, 127)
# the regulator needs about 2.5 ns to recover from the preset under the scaled line, and the
# last five cycles must come after that
CYCLES = {SLOW_HZ: 12, FAST_HZ: 14}
# 3 ps moved the band margins by 0.02 to 0.16 ps against 2 ps at all six points and takes a
# fifth less CPU. The stops at 3 and 4 ps were NaN from the kit model's gate tunnelling term on a
# Newton iterate at the divider stand-in's unloaded output (Design notes, Bench run cost); with
# that output loaded, 4 ps still stops at ff, -40 C elsewhere in the receiver, 3 ps runs through
STEP = "3p"
# resistance that draws the running line's current from VREG at 3.2 GHz, by band (receiver and
# line with their loads on an ideal 0.48 V, tt); the line charges fixed capacitance, so the
# resistance scales with the period
LINE_LOAD = {0: 171, 1: 123, 2: 96, 3: 66}
LOAD_HZ = 3.2e9
SETTLE_SPREAD = 0.5e-12
SWING = (0.1, 0.9)

# external gate pairs on each line output (mixer LO and RF buffers, sampler, interpolator selects)
LOADS = {"L": 2, "LB": 1, "P1": 2, "P2": 2, "P3": 2, "P4": 1, "P5": 1, "P6": 2, "P7": 1, "P0": 1}
# The detector's input buffers grew from 2 to 16 fins, which adds 56 fins of gate to every tap, and
# the line's fixed loads shrank by as much. The line carries the added fins on the taps the selector
# never reads, so these taps get them as one more gate pair.
DETECTOR_TAPS = ("L", "LB", "P2", "P6", "P4", "P0")
DETECTOR_FINS = 28
TAPS = list(LOADS)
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


def line_load(band, frequency):
    """Resistance that stands in for the running line of a band at an input frequency."""
    if band not in LINE_LOAD or not frequency > 0:
        raise ValueError(f"no line load for band {band!r} at {frequency!r} Hz")
    return LINE_LOAD[band] * LOAD_HZ / frequency


def swing_failures(waves, start, vreg, swing=SWING):
    """Taps that do not reach both swing[0] and swing[1] of VREG after start."""
    failures = []
    for name, (t, v) in waves.items():
        tail = v[t >= start]
        if tail.size < 2 or tail.min() > swing[0] * vreg or tail.max() < swing[1] * vreg:
            failures.append(name)
    return failures


def quadrature_delay(path, period=PERIOD, count=4, taps=("L", "P2")):
    """Settled L-to-P2 rising delay from a wrdata file of the taps and v(VREG), with the mean VREG.

    Only the last count + 1 cycles are used, so that start-up edges are left out. The threshold is
    half of VREG there. A delay spread above SETTLE_SPREAD means the point has not settled, and a
    tap that does not swing from under 10% to over 90% of VREG means the point does not work.
    """
    waves = measure.read_wrdata(path, list(taps) + ["VREG"])
    t, vreg = waves.pop("VREG")
    if "L" not in waves or "P2" not in waves:
        raise measure.MeasureError(f"{path}: L and P2 are needed")
    start = t[-1] - (count + 1) * period
    tail = t >= start
    if t[-1] - t[0] < (count + 2) * period or np.count_nonzero(tail) < 8 * (count + 1):
        raise measure.MeasureError(f"{path}: too short for {count} settled cycles")
    level = 0.5 * float(np.mean(vreg[tail]))
    if not 0.15 < level < 0.5:
        raise measure.MeasureError(f"{path}: VREG of {2 * level:.3f} V is outside the line's range")
    short = swing_failures(waves, start, 2 * level)
    if short:
        raise measure.MeasureError(f"{path}: {', '.join(short)} without a full swing")
    delay, spread = measure.settled_delay(t[tail], waves["L"][1][tail], waves["P2"][1][tail], level,
                                          count=count, edge="rise", period=period)
    if spread > SETTLE_SPREAD:
        raise measure.MeasureError(f"{path}: delay moves by {spread * 1e12:.2f} ps over {count} cycles")
    return delay, 2 * level


def band_spans(delay, slow_guard=6, fast_guard=121):
    """Delay span of each band between its guard codes."""
    return {band: delay[band][slow_guard] - delay[band][fast_guard] for band in sorted(delay)
            if slow_guard in delay[band] and fast_guard in delay[band]}


def range_figures(delay):
    """Band figures from {frequency: {band: {code: delay}}}: the slow margin and the least overlap at
    SLOW_HZ, where every band runs, and the fast margin at FAST_HZ, each nan where a point it needs is
    absent."""
    if set(delay) != set(FREQUENCIES):
        raise measure.MeasureError(f"delays are needed at {FREQUENCIES} Hz")
    slow = measure.band_figures(delay[SLOW_HZ], fast_target=0.25 / FAST_HZ, slow_target=0.25 / SLOW_HZ)
    fast = measure.band_figures(delay[FAST_HZ], fast_target=0.25 / FAST_HZ, slow_target=0.25 / SLOW_HZ)
    return {"fast_margin_ps": fast["fast_margin"] * 1e12, "slow_margin_ps": slow["slow_margin"] * 1e12,
            "overlap_pct": slow["overlap_pct"], "fast_margin_codes": fast["fast_margin_codes"],
            "slow_margin_codes": slow["slow_margin_codes"]}


def search_passes(delay, target, slow_guard=6):
    """True when band search at the fast edge would go past a band: its slow guard code is shorter
    than the quarter period, or does not work and gives no delay."""
    value = delay.get(slow_guard)
    return value is None or not np.isfinite(value) or value < target


def tap_start(vreg):
    """Complementary start levels of the line outputs: L and P1 to P4 low, LB, P5 to P7 and P0 at VREG."""
    if not vreg > 0:
        raise ValueError(f"VREG of {vreg!r} V gives the line no start levels")
    return {net: 0.0 if net in ("L", "P1", "P2", "P3", "P4") else vreg for net in LOADS}


def points():
    return [(band, code) for band in BANDS for code in CODES]


def common_lines(vdd, frequency=LOAD_HZ):
    period = 1 / frequency
    half = period / 2 - EDGE
    lines = [
        "",
        "* supply and input clock",
        "Vvdd VDD 0 {vdd}",
        f"Vckp CKP 0 pulse(0.3 0.6 0 {EDGE} {EDGE} {half:.6g} {period:.6g})",
        f"Vckn CKN 0 pulse(0.6 0.3 0 {EDGE} {EDGE} {half:.6g} {period:.6g})",
        "Rckp CKP CKIN_P 50",
        "Rckn CKN CKIN_N 50",
        "Cw_CKIN_P CKIN_P 0 {cwire}",
        "Cw_CKIN_N CKIN_N 0 {cwire}",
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
        "* divider clock input on CKD, loaded by a gate pair as the divider's first stage loads its",
        "* clock gates; unloaded, its output was a node of under 1 fF on which Newton left the model",
        "Nckd_n CKDX CKD 0 0 nmos_rvt nfin=5",
        "Nckd_p CKDX CKD VDD VDD pmos_rvt nfin=4",
        "Cw_CKDX CKDX 0 {cwire}",
        "Nckx_n CKDY CKDX 0 0 nmos_rvt nfin=2",
        "Nckx_p CKDY CKDX VDD VDD pmos_rvt nfin=2",
        "Cw_CKDY CKDY 0 {cwire}",
    ]
    return lines


def alter_lines(band, code, vdd):
    levels = select_levels(code, vdd)
    levels.update(band_levels(band, vdd))
    return [f"alterparam {name}={value:g}" for name, value in levels.items()]


def preset_deck(folder, vdd, frequency, indices=None):
    """Operating points of receiver, DAC and regulator at the points of indices (default every point),
    without the line. The markers count the points run, from 0."""
    lines = ["* band presets"] + ngspice.header(folder) + common_lines(vdd, frequency)
    # A static line draws no current, and the pass device's leakage alone would then lift VREG
    # above the window. The resistor stands in for the running line during the operating point.
    lines += ["", "* running line current", "Rline VREG 0 {rline}", f".param rline={line_load(0, frequency):g}"]
    # the scaled line's load pulls the pass gate far from a plain start, where Newton and gmin
    # stepping fail at ss, -40 C; a guess near the window's middle keeps every point converging
    lines += ["", PRESET_GUESS]
    # 10 GOhm on every node clears the one point (band 3, code 6, tt, -40 C) where gmin stepping fails
    lines += [".options rshunt=1e10"]
    lines += ["", ".control"]
    chosen = range(len(points())) if indices is None else list(indices)
    if not all(isinstance(index, int) and 0 <= index < len(points()) for index in chosen):
        raise ValueError(f"preset points {chosen!r} are outside 0 to {len(points()) - 1}")
    for marker, index in enumerate(chosen):
        band, code = points()[index]
        lines += alter_lines(band, code, vdd) + [f"alterparam rline={line_load(band, frequency):g}", "reset", "op",
                                                 f"echo preset_point {marker}", "print all"]
    lines += ["echo habqdll_done", ".endc", ".end"]
    return "\n".join(lines) + "\n"


PRESET_GUESS = (".nodeset v(VREF)=0.48 v(VREG)=0.47 v(xldo.PG)={vdd-0.3} v(xldo.MIR)={vdd-0.25} "
                "v(xldo.TAIL)=0.25 v(xdac.W)=0.56 v(xdac.F)=0.35 v(xdac.T16)=0.52 v(xdac.T0)=0.43 "
                "v(xdac.TAIL)=0.25 v(xdac.MIR)={vdd-0.1} v(xdac.RG)={vdd-0.1}")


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


def gate_load_lines(loads=LOADS):
    """The external gate pairs on the line's taps and the detector's on the taps it reads, each output
    with its wire estimate."""
    lines = []
    for net, count in loads.items():
        for k in range(count):
            node = f"E{net}{k}"
            lines += [f"Nload_{net}{k}_n {node} {net} 0 0 nmos_rvt nfin=2",
                      f"Nload_{net}{k}_p {node} {net} VREG VREG pmos_rvt nfin=2",
                      f"Cw_{node} {node} 0 {{cwire}}"]
    for net in DETECTOR_TAPS:
        node = f"D{net}"
        lines += [f"Ndet_{net}_n {node} {net} 0 0 nmos_rvt nfin={DETECTOR_FINS}",
                  f"Ndet_{net}_p {node} {net} VREG VREG pmos_rvt nfin={DETECTOR_FINS}",
                  f"Cw_{node} {node} 0 {{cwire}}"]
    return lines


def deck(folder, vdd, presets, frequency, indices=None):
    """Line transients at the points of indices (default every point), each started from its own preset."""
    free = sorted(set.intersection(*(set(nodes) for nodes in presets.values())) - DRIVEN)
    lines = ["* band"] + ngspice.header(folder) + common_lines(vdd, frequency)
    lines += ["", "* line", "Xline CK CKB L LB P0 P1 P2 P3 P4 P5 P6 P7 BT1 BT2 BT3 0 0 0 0 VDD 0 0 0 0 VDD VREG 0 dline", "",
              "* external gate pairs"]
    lines += gate_load_lines()
    lines += ["", "* presets"]
    lines += [f".param ic{k}=0" for k in range(len(free))]
    lines += [f".ic v({node})={{ic{k}}}" for k, node in enumerate(free)]
    # The line starts with complementary rails. From all nodes at VSS both rails of every stage
    # rise together, and at the slow end of band 3 the line takes tens of cycles to shed that start.
    lines += [f".param ic_{net.lower()}=0" for net in LOADS]
    lines += [".ic " + " ".join(f"v({net})={{ic_{net.lower()}}}" for net in LOADS)]
    vectors = " ".join(f"v({net})" for net in TAPS)
    lines += ["", f".save {vectors} v(VREG)"]
    lines += [".options method=trap", f".tran {STEP} {CYCLES[frequency] / frequency:.6g} uic", "", ".control"]
    for index, (band, code) in enumerate(points()):
        if indices is not None and index not in indices:
            continue
        lines += alter_lines(band, code, vdd)
        lines += [f"alterparam ic{k}={presets[index][node]:.6g}" for k, node in enumerate(free)]
        lines += [f"alterparam ic_{net.lower()}={value:.6g}" for net, value in tap_start(presets[index]["vreg"]).items()]
        lines += ["reset", "run", f"wrdata point{index}.txt {vectors} v(VREG)", "destroy all"]
    lines += ["echo habqdll_done", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_points(folder, vdd, presets, frequency, indices):
    """Delays of the working points among indices at one frequency, the count of points that do not
    work, and the CPU seconds."""
    tag = f"{frequency / 1e9:g}ghz"
    for old in folder.glob("point*.txt"):
        old.unlink()
    run = f"band_{tag}_" + "_".join(map(str, indices))
    _, cpu = ngspice.run(deck(folder, vdd, presets, frequency, indices), folder, run, minutes=20)
    delay, unworking = {}, 0
    for index in indices:
        band, code = points()[index]
        path = folder / f"{tag}_point{index}.txt"
        (folder / f"point{index}.txt").replace(path)
        try:
            value, vreg = quadrature_delay(path, 1 / frequency, taps=TAPS)
        except measure.MeasureError as error:
            unworking += 1
            print(f"band {band} code {code:3d} at {frequency / 1e9:g} GHz does not work: {error}", file=sys.stderr)
            continue
        delay[index] = value
        print(f"band {band} code {code:3d}: VREG {vreg:.4f} V, L to P2 {value * 1e12:.2f} ps "
              f"at {frequency / 1e9:g} GHz", file=sys.stderr)
    return delay, unworking, cpu


def run_frequency(folder, vdd, frequency):
    """Delays and the count of points that do not work at one frequency, the window (VREG at codes 0
    and 127 of band 0, from the presets) and the CPU seconds.

    At SLOW_HZ every band runs at every code. At FAST_HZ the bands run in the order of band search,
    which stops at the first band whose slow guard reaches the quarter period, so the slower bands
    are never reached with a fast input and are not run.
    """
    tag = f"{frequency / 1e9:g}ghz"
    for old in folder.glob(f"{tag}_point*.txt"):
        old.unlink()
    index_of = {point: index for index, point in enumerate(points())}
    delay = {band: {} for band in BANDS}
    presets, unworking, cpu = {}, 0, 0.0
    groups = [list(range(len(points())))] if frequency == SLOW_HZ else [
        [index_of[(band, code)] for code in CODES] for band in BANDS]
    for indices in groups:
        # at FAST_HZ a band's operating points are solved only when band search reaches it
        run = f"preset_{tag}" if len(groups) == 1 else f"preset_{tag}_band{points()[indices[0]][0]}"
        _, seconds = ngspice.run(preset_deck(folder, vdd, frequency, indices), folder, run, minutes=10)
        cpu += seconds
        found = read_presets(folder / f"{run}.log", vdd, len(indices))
        presets.update({index: found[marker] for marker, index in enumerate(indices)})
        values, count, seconds = run_points(folder, vdd, presets, frequency, indices)
        unworking += count
        cpu += seconds
        for index, value in values.items():
            band, code = points()[index]
            delay[band][code] = value
        band = points()[indices[0]][0]
        if frequency != SLOW_HZ and not search_passes(delay[band], 0.25 / frequency):
            break
    window = (presets[index_of[(0, 0)]]["vreg"], presets[index_of[(0, 127)]]["vreg"])
    return delay, unworking, window, cpu


def main():
    point = ngspice.corner()
    folder = ngspice.workdir(f"band_{point['name']}_{point['temp']:g}")
    delay, unworking, cpu = {}, 0, 0.0
    for frequency in FREQUENCIES:
        delay[frequency], count, window, seconds = run_frequency(folder, point["vdd"], frequency)
        unworking += count
        cpu += seconds

    figures = range_figures(delay)
    print(f"unworking_points = {unworking}")
    print(f"window_bottom_mv = {window[0] * 1e3:.2f}")
    print(f"window_top_mv = {window[1] * 1e3:.2f}")
    for name, number in figures.items():
        if np.isfinite(number):
            print(f"{name} = {number:.3f}")
        else:
            print(f"band: {name} is not measured, a point it needs does not work", file=sys.stderr)
    for band, span in band_spans(delay[SLOW_HZ]).items():
        print(f"span_band{band}_ps = {span * 1e12:.3f}")
    print(f"band_cpu_s = {cpu:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ngspice.SimulationError, measure.MeasureError, ValueError) as error:
        print(f"band: {error}", file=sys.stderr)
        sys.exit(1)
