#!/usr/bin/env python3
"""Loop model bench: short block runs at the corner, the fitted z-domain model and its figures."""

import contextvars
import json
import math
import os
import re
import shutil
import signal
import sys
import threading
from concurrent.futures import FIRST_COMPLETED, ThreadPoolExecutor, wait
from dataclasses import fields
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from habqdll import deck_cache, jitter, measure, model, ngspice  # noqa: E402
from benches import band as bandbench  # noqa: E402
from benches import comparator, detector, duty, psrr, rx  # noqa: E402
from benches import ldo_step  # noqa: E402
from benches import rdac  # noqa: E402

NOMINAL_HZ = model.NOMINAL_HZ
SLOW_HZ, FAST_HZ = model.SLOW_HZ, model.FAST_HZ
LINE_CODES = (6, 64, 121)
# ten cycles leave five settled ones after the preset at 3.2 GHz; the band edges take the band bench's counts
LINE_CYCLES = 10
# 3 ps moved the L to P2 delay by 0.03 to 0.06 ps against the band bench's 2 ps (band 1, codes 6
# and 121, tt) and takes a third less CPU. At ff, -40 C line decks stopped with "timestep too small"
# until the band bench's divider stand-in got its gate load (Design notes, Bench run cost); a deck
# that stops runs again at 2 ps
LINE_STEP = "3p"
RETRY_STEP = "2p"
# a point whose delay still moves by more than the band bench's 0.5 ps over its last four cycles runs
# again with four more cycles; the clean points lie under 0.35 ps at every corner
RETRY_CYCLES = 14
# each band is measured where it runs over its whole range: band 3 cannot swing fully near code 6 at
# 3.2 GHz at ss, 105 C, so it is measured at 2.5 GHz like the band bench's slow edge
BAND_HZ = (NOMINAL_HZ, NOMINAL_HZ, NOMINAL_HZ, SLOW_HZ)
# period slopes: band 2 at its slow guard at 2.5 GHz, band 0 at its fast guard at 4 GHz
SLOPE_POINTS = ((SLOW_HZ, (2, 6)), (FAST_HZ, (0, 121)))
TRIM_BAND, TRIM_CODE = 1, 64
TRIM_PROBE = 8
# runs side by side in a fit; the whole IP's six calibration runs all start at once
WORKERS = 6

VDD_STEP = model.VDD_STEP_V
REFERENCE_STEP_AT = 0.2e-6
REFERENCE_STOP = 10e-6
# the regulator recovers from the preset under the line within about 2.5 ns, then steps by a few codes
# and settles within about 1.5 ns at tt (VREF's own slow tail is a few percent of the step)
REGULATOR_STEP_AT = 4e-9
REGULATOR_SPAN = 6e-9
REGULATOR_CODES = 4
DETECTOR_STOP = 5e-9
DETECTOR_FIT_START = 2.5e-9

# the far channel's tap sits 8 ps after L, where the triangle through the measured gain lies well
# above the mixer's reach; the test-mode channels read the feedthrough in both port configurations
FAR_OFFSET_PS = -70.0
FRONT_CHANNELS = {"N": detector.CHANNELS["N"], "S": detector.CHANNELS["S"], "NK": detector.SLOPE_CHANNELS["NK"],
                  "TN": detector.CHANNELS["TN"], "TS": detector.CHANNELS["TS"], "FE": ("normal", False, FAR_OFFSET_PS)}
# the model's detector terms that the whole IP's nulls set (whole_ip_front)
DETECTOR_NULL_FIELDS = ("timing_offset_s", "detector_offset_v", "tmode_feedthrough_v", "tmode_offset_v")

# ripple transfer in .ac with the line replaced by the resistance that draws its measured current
RIPPLE_CODES = (0, 64, 127)
RIPPLE_BAND = 0

# thresholds at these codes give bits 0 to 4 (64 to 95), bit 5 (64 to 96) and bit 6 (32 to 96), each
# inside the search span, where codes 0 and 127 lie about 146 mV from code 64 at tt
TRIM_CODES = (32, 64, 95, 96)

# the interpolator output moves with VREG through the receiver's VREG stage, the input stage, up to
# four line stages and the interpolator, about 3.5 times the two stages from L to P2. No run of this
# bench holds the interpolator, and no figure of the model reads the output error.
OUTPUT_PATH_RATIO = 3.5

# what a source may say: a run at the fit's corner, an RTL fact, or the one netlist estimate
RTL_FIELDS = ("latency_updates",)
NETLIST_ESTIMATES = ("output_path_ratio",)
BANNED_SOURCES = ("design notes", "assumed", "tt values", "nominal:")

# a fresh DAC sweep and reference step must reproduce the committed fit this closely (a quarter of
# the 0.88 mV LSB; the runs are deterministic, so an unchanged circuit gives the same numbers)
CHECK_VREF_V = 0.2e-3
CHECK_TAU = 0.02


class BenchError(RuntimeError):
    pass


def dac_curve(folder):
    _, cpu = ngspice.run_deck("rdac_sweep", folder, {}, "dac_sweep", minutes=10)
    return rdac.read_points((folder / "dac_sweep.log").read_text()), cpu


def reference_deck(folder, code):
    lines = ["* reference filter, VDD step"] + ngspice.header(folder)
    lines += [f"Vdd VDD 0 pwl(0 {{vdd}} {REFERENCE_STEP_AT:g} {{vdd}} {REFERENCE_STEP_AT + 1e-9:g} {{vdd+{VDD_STEP}}})",
              f"Ren EN VDD {rdac.DRIVER_OHMS}", f"Xdac {' '.join(rdac.SELECT_PINS)} EN VREF VDD 0 rdac"]
    lines += rdac.static_select_lines(code) + [rdac.nodeset(rdac.DAC_GUESS), ".options method=trap"]
    lines += [".control", f"tran 2n {REFERENCE_STOP:g} 0 5n", "wrdata reference.txt v(VREF)",
              "echo habqdll_done", ".endc", ".end"]
    return "\n".join(lines)


def reference_step(folder, code=64):
    """Time constant of the string top and VREF's relative change per volt of VDD."""
    _, cpu = ngspice.run(reference_deck(folder, code), folder, "reference", minutes=10)
    wave = measure.read_wrdata(folder / "reference.txt", ["vref"])
    t, v = wave["vref"]
    tau, size = model.fit_first_order(t, v, REFERENCE_STEP_AT + 1e-9, REFERENCE_STOP)
    before = float(np.interp(REFERENCE_STEP_AT, t, v))
    return {"tau": tau, "gain": size / before / VDD_STEP}, cpu


def regulator_deck(folder, vdd, preset, frequency, band, code, step=LINE_STEP):
    """The line at one band with the DAC stepping from code by REGULATOR_CODES, from its preset."""
    free = sorted(set(preset) - bandbench.DRIVEN)
    lines = [f"* regulator step under the line, band {band}, code {code}"] + ngspice.header(folder)
    lines += [line for line in bandbench.common_lines(vdd, frequency) if not line.startswith(("Vsb", "Vfb", ".param bt"))]
    lines += rdac.sequence_select_lines([code, code + REGULATOR_CODES], REGULATOR_STEP_AT, REGULATOR_SPAN)
    lines += [f".param {name}={value:g}" for name, value in bandbench.band_levels(band, vdd).items()]
    lines += line_lines(16, 16)
    lines += [".ic " + " ".join(f"v({node})={preset[node]:.6g}" for node in free)]
    lines += [".ic " + " ".join(f"v({net})={value:.6g}" for net, value in bandbench.tap_start(preset["vreg"]).items())]
    stop = REGULATOR_STEP_AT + REGULATOR_SPAN
    lines += [".options method=trap", ".control", f"tran {step} {stop:g} 0 {step} uic",
              "wrdata regulator.txt v(VREG) v(VREF)", "echo habqdll_done", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def supply_deck(folder, vref, ohms, vdd):
    lines = ["* regulator, VDD rejection at DC"] + ngspice.header(folder)
    lines += ["Vdd VDD 0 {vdd}", f"Ren EN VDD {rdac.DRIVER_OHMS}", f"Vref VREF 0 {vref:.9g}",
              "Xldo VREF EN VREG VDD 0 ldo"] + rdac.load_lines(ohms)
    lines += [rdac.nodeset({**rdac.LDO_GUESS, "VREG": f"{vref:.6g}", "xldo.TAIL": f"{vref - 0.25:.6g}"}),
              ".control"]
    for name, supply in (("low", vdd - VDD_STEP), ("high", vdd + VDD_STEP)):
        lines += [f"alter vdd dc = {supply:.6g}", "op", "let vg = v(vreg)", f"echo supply_point {name} $&vg"]
    lines += ["echo habqdll_done", ".endc", ".end"]
    return "\n".join(lines)


def supply_points(log):
    values = dict(re.findall(r"^supply_point (\S+) (\S+)", log, re.M))
    if set(values) != {"low", "high"}:
        raise measure.MeasureError("the supply run gave no VREG at both supplies")
    return {name: float(value) for name, value in values.items()}


def regulator(folder, code, band, vdd, ohms):
    """Second-order fit of VREG's answer to a step of a few codes with the line running at 3.2 GHz as
    its load, and VREG's DC change per volt of VDD with the regulator alone into ohms."""
    point = (band, code)
    _, cpu = ngspice.run(preset_deck(folder, vdd, NOMINAL_HZ, [point]), folder, "preset_regulator", minutes=10)
    preset = bandbench.read_presets(folder / "preset_regulator.log", vdd, 1)[0]
    for step in (LINE_STEP, RETRY_STEP):
        started = os.times()
        try:
            ngspice.run(regulator_deck(folder, vdd, preset, NOMINAL_HZ, band, code, step), folder, "regulator",
                        minutes=20)
            break
        except ngspice.SimulationError as error:
            if "too small" not in str(error).lower() or step == RETRY_STEP:
                raise
            print(f"model: regulator stopped with a time step too small, again at {RETRY_STEP}", file=sys.stderr)
        finally:
            ended = os.times()
            cpu += (ended.children_user - started.children_user) + (ended.children_system - started.children_system)
    wave = ldo_step.smooth(measure.read_wrdata(folder / "regulator.txt", ["vreg", "vref"]))
    t, vreg = wave["vreg"]
    wn, zeta, size, rms = model.fit_second_order(t, vreg, REGULATOR_STEP_AT,
                                                 REGULATOR_STEP_AT + REGULATOR_SPAN - 1 / NOMINAL_HZ)
    reference = np.interp(REGULATOR_STEP_AT + REGULATOR_SPAN - 1 / NOMINAL_HZ, *wave["vref"]) - \
        np.interp(REGULATOR_STEP_AT - 0.2e-9, *wave["vref"])
    _, seconds = ngspice.run(supply_deck(folder, preset["vref"], ohms, vdd), folder, "supply", minutes=5)
    cpu += seconds
    levels = supply_points((folder / "supply.log").read_text())
    return {"wn": wn, "zeta": zeta, "size": size, "reference": float(reference), "fit_rms": rms,
            "vdd_dc": (levels["high"] - levels["low"]) / (2 * VDD_STEP)}, cpu


def trim_bits(value):
    return " ".join("VDD" if (value >> k) & 1 else "0" for k in range(5))


def preset_deck(folder, vdd, frequency, points):
    """Operating points of receiver, DAC and regulator at each (band, code), as the band bench takes them."""
    lines = ["* line presets"] + ngspice.header(folder) + bandbench.common_lines(vdd, frequency)
    lines += ["Rline VREG 0 {rline}", f".param rline={bandbench.line_load(0, frequency):g}",
              bandbench.PRESET_GUESS, ".options rshunt=1e10", ".control"]
    for index, (band, code) in enumerate(points):
        lines += bandbench.alter_lines(band, code, vdd)
        lines += [f"alterparam rline={bandbench.line_load(band, frequency):g}", "reset", "op",
                  f"echo preset_point {index}", "print all"]
    lines += ["echo habqdll_done", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def line_lines(htrim, dtrim):
    """The line with its trims and the band bench's external gate pairs."""
    lines = [f"Xline CK CKB L LB P0 P1 P2 P3 P4 P5 P6 P7 BT1 BT2 BT3 {trim_bits(htrim)} {trim_bits(dtrim)} "
             "VREG 0 dline"]
    lines += bandbench.gate_load_lines()
    return lines


REGULATOR_LINE = "Xldo VREF EN VREG VDD 0 ldo"


def sensed_lines(lines):
    """The band bench's common lines with the regulator output read through a 0 V source, so that
    i(vload) is the current of receiver, line and loads."""
    if lines.count(REGULATOR_LINE) != 1:
        raise BenchError("the common lines hold no single regulator to read the load current at")
    index = lines.index(REGULATOR_LINE)
    return lines[:index] + ["Xldo VREF EN VREGS VDD 0 ldo", "Vload VREGS VREG 0"] + lines[index + 1:]


def line_deck(folder, vdd, presets, frequency, points, htrim=16, dtrim=16, step=LINE_STEP, cycles=None):
    """Line transients at each (band, code) from its preset, the band bench's loads, trims as given."""
    free = sorted(set.intersection(*(set(nodes) for nodes in presets.values())) - bandbench.DRIVEN)
    lines = ["* line points"] + ngspice.header(folder) + sensed_lines(bandbench.common_lines(vdd, frequency))
    lines += line_lines(htrim, dtrim)
    lines += [f".param ic{k}=0" for k in range(len(free))]
    lines += [f".ic v({node})={{ic{k}}}" for k, node in enumerate(free)]
    lines += [".param ic_vregs=0", ".ic v(VREGS)={ic_vregs}"]
    lines += [f".param ic_{net.lower()}=0" for net in bandbench.LOADS]
    lines += [".ic " + " ".join(f"v({net})={{ic_{net.lower()}}}" for net in bandbench.LOADS)]
    cycles = cycles or bandbench.CYCLES.get(frequency, LINE_CYCLES)
    lines += [".options method=trap", f".tran {step} {cycles / frequency:.6g} uic", ".control"]
    vectors = " ".join(f"v({net})" for net in bandbench.TAPS)
    for index, (band, code) in enumerate(points):
        lines += bandbench.alter_lines(band, code, vdd)
        lines += [f"alterparam ic{k}={presets[index][node]:.6g}" for k, node in enumerate(free)]
        lines += [f"alterparam ic_vregs={presets[index]['vreg']:.6g}"]
        lines += [f"alterparam ic_{net.lower()}={value:.6g}"
                  for net, value in bandbench.tap_start(presets[index]["vreg"]).items()]
        lines += ["reset", "run", f"wrdata point{index}.txt {vectors} v(VREG)", f"wrdata load{index}.txt v(VREG) i(vload)",
                  "destroy all"]
    lines += ["echo habqdll_done", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def load_current(path, period, count=5):
    """Mean VREG and mean load current over the last count periods of a load file."""
    wave = measure.read_wrdata(path, ["vreg", "current"])
    t, vreg = wave["vreg"]
    start = t[-1] - count * period
    if t[-1] - t[0] < (count + 1) * period or np.count_nonzero(t >= start) < 8:
        raise measure.MeasureError(f"{path}: too short for {count} periods")
    supply = detector.window_mean(t, vreg, start, t[-1])
    current = detector.window_mean(t, wave["current"][1], start, t[-1])
    if not current > 0:
        raise measure.MeasureError(f"{path}: the load draws {current * 1e3:.3f} mA from VREG")
    return supply, current


def line_ohms(points, band, vreg):
    """Resistance that draws the line's current at a VREG, from a straight line of current in VREG
    through the band's measured points."""
    rows = [value for (b, _), value in points.items() if b == band]
    if len(rows) < 2:
        raise BenchError(f"band {band} has {len(rows)} load currents, 2 are needed")
    supplies = np.array([row["vreg"] for row in rows])
    currents = np.array([row["load_a"] for row in rows])
    slope, offset = np.polyfit(supplies, currents, 1)
    current = offset + slope * vreg
    if not current > 0:
        raise BenchError(f"band {band} would draw {current * 1e3:.3f} mA at VREG {vreg:.4f} V")
    return vreg / current


def crossing_duty(t, positive, negative, period, count=4):
    """High time of a differential pair at its crossings, less half a period, over the last count cycles."""
    difference = np.asarray(positive) - np.asarray(negative)
    rises = measure.crossings(t, difference, 0.0, "rise")
    falls = measure.crossings(t, difference, 0.0, "fall")
    highs = measure.delays(rises, falls, period)
    if highs.size < count:
        raise measure.MeasureError(f"{highs.size} high times, {count} needed")
    return float(np.mean(highs[-count:])) - period / 2


def line_point_details(path, period):
    """Half-line error (P2 to P4 less L to P2), L's crossing duty error and the duty drift from L to P4."""
    waves = measure.read_wrdata(path, bandbench.TAPS + ["VREG"])
    t, vreg = waves["VREG"]
    tail = t >= t[-1] - 5 * period
    level = 0.5 * float(np.mean(vreg[tail]))
    t = t[tail]

    def wave(name):
        return waves[name][1][tail]

    first, _ = measure.settled_delay(t, wave("L"), wave("P2"), level, period=period)
    second, _ = measure.settled_delay(t, wave("P2"), wave("P4"), level, period=period)
    duty_l = crossing_duty(t, wave("L"), wave("LB"), period)
    duty_p4 = crossing_duty(t, wave("P4"), wave("P0"), period)
    return {"half_line": second - first, "duty": duty_l, "drift": duty_p4 - duty_l}


def line_plan(lean=False):
    """The bands with line runs and the line decks of a fit, as (frequency, points, trim code, tag) in
    the order of a serial fit."""
    bands = [band for band, frequency in enumerate(BAND_HZ) if not lean or frequency == NOMINAL_HZ]
    runs = {}
    for band in bands:
        runs.setdefault(BAND_HZ[band], []).extend((band, code) for code in LINE_CODES)
    for frequency, point in ([] if lean else SLOPE_POINTS):
        runs.setdefault(frequency, []).append(point)
    decks = [(frequency, points, 16, "") for frequency, points in runs.items()]
    decks.append((NOMINAL_HZ, [(TRIM_BAND, TRIM_CODE)], 16 + TRIM_PROBE, "_trims"))
    return bands, decks


def deck_name(frequency, tag=""):
    return f"{frequency / 1e9:g}ghz{tag}"


def line_presets(folder, vdd, frequency, points, tag=""):
    """Presets of every point of a line deck from one preset deck, and the CPU."""
    name = deck_name(frequency, tag)
    _, cpu = ngspice.run(preset_deck(folder, vdd, frequency, points), folder, f"preset_{name}", minutes=10)
    return bandbench.read_presets(folder / f"preset_{name}.log", vdd, len(points)), cpu


def line_run(folder, vdd, preset, frequency, point, trim, name, step=LINE_STEP, cycles=None):
    """One point of a line deck in a folder of its own: (CPU seconds, the SimulationError or None)."""
    for old in list(folder.glob("point*.txt")) + list(folder.glob("load*.txt")):
        old.unlink()
    started = os.times()
    error = None
    try:
        ngspice.run(line_deck(folder, vdd, {0: preset}, frequency, [point], trim, trim, step, cycles), folder,
                    f"line_{name}", minutes=20)
    except ngspice.SimulationError as failure:
        error = failure
    ended = os.times()
    return (ended.children_user - started.children_user) + (ended.children_system - started.children_system), error


def point_folder(folder, index):
    return subfolder(folder, f"point{index}")


def line_points(folder, frequency, points, name):
    """Delay, VREG and load current of every point of a finished line deck, one folder a point."""
    result = {}
    for index, point in enumerate(points):
        run = point_folder(folder, index)
        path = folder / f"line_{name}_point{index}.txt"
        (run / "point0.txt").replace(path)
        delay, vreg = bandbench.quadrature_delay(path, 1 / frequency, taps=bandbench.TAPS)
        load = folder / f"line_{name}_load{index}.txt"
        (run / "load0.txt").replace(load)
        _, current = load_current(load, 1 / frequency)
        result[point] = {"delay": delay, "vreg": vreg, "path": path, "load_a": current, "deck": f"line_{name}"}
    return result


def settle_line(folder, vdd, presets, frequency, points, trim, tag, outcomes, cycles=None, step=LINE_STEP, cpu=0.0):
    """Every point of a line deck from its runs (outcomes: CPU and error of each point, run with cycles
    and step), and the CPU: the whole deck again at RETRY_STEP when its first failing point stopped
    with a time step too small, and again with RETRY_CYCLES when a delay still moves. A deck that runs
    again gives an Expand of its points, each in a step of its own."""
    name = deck_name(frequency, tag)
    cpu += sum(seconds for seconds, _ in outcomes)
    error = next((error for _, error in outcomes if error is not None), None)
    if error is not None:
        if "too small" not in str(error).lower() or step == RETRY_STEP:
            raise error
        print(f"model: line_{name} stopped with a time step too small, again at {RETRY_STEP}", file=sys.stderr)
        return line_again(folder, vdd, presets, frequency, points, trim, tag, cycles, RETRY_STEP, cpu)
    try:
        return line_points(folder, frequency, points, name), cpu
    except measure.MeasureError as error:
        if "delay moves" not in str(error) or cycles == RETRY_CYCLES:
            raise
        print(f"model: line_{name}: {error}, again with {RETRY_CYCLES} cycles", file=sys.stderr)
    return line_again(folder, vdd, presets, frequency, points, trim, tag, RETRY_CYCLES, LINE_STEP, cpu)


def line_again(folder, vdd, presets, frequency, points, trim, tag, cycles, step, cpu):
    """The points of a line deck run again with cycles and step, side by side, then settled again."""
    name = deck_name(frequency, tag)
    label = f"line_{name} at {step}" + (f" with {cycles} cycles" if cycles else "")
    runs = {f"{label} point {index}": (
        lambda done, index=index, point=point: line_run(point_folder(folder, index), vdd, presets[index], frequency,
                                                        point, trim, name, step, cycles), ())
        for index, point in enumerate(points)}
    return Expand(runs, lambda done: settle_line(folder, vdd, presets, frequency, points, trim, tag,
                                                 [done[key] for key in runs], cycles, step, cpu))


def line_point_line(point, value, frequency, tag=""):
    return (f"model: band {point[0]} code {point[1]:3d} at {frequency / 1e9:g} GHz{tag}: VREG {value['vreg']:.4f} V, "
            f"L to P2 {value['delay'] * 1e12:.2f} ps, load {value['load_a'] * 1e3:.3f} mA")


def line_steps(folder, vdd, decks):
    """Runner steps of the line decks: a preset deck each, then every point in its own folder, then the
    deck's points with their retries (settle_line) under the name line_NAME."""
    steps = {}
    for frequency, points, trim, tag in decks:
        name = deck_name(frequency, tag)
        group = subfolder(folder, f"line_{name}")
        steps[f"preset_{name}"] = (
            lambda done, group=group, frequency=frequency, points=points, tag=tag:
                line_presets(group, vdd, frequency, points, tag), ())
        for index, point in enumerate(points):
            steps[f"line_{name} point {index}"] = (
                lambda done, group=group, frequency=frequency, point=point, trim=trim, name=name, index=index:
                    line_run(point_folder(group, index), vdd, done[f"preset_{name}"][0][index], frequency, point,
                             trim, name), (f"preset_{name}",))
        steps[f"line_{name}"] = (
            lambda done, group=group, frequency=frequency, points=points, trim=trim, tag=tag, name=name:
                settle_line(group, vdd, done[f"preset_{name}"][0], frequency, points, trim, tag,
                            [done[f"line_{name} point {index}"] for index in range(len(points))]),
            tuple(f"line_{name} point {index}" for index in range(len(points))))
    return steps


def fit_line(vref, points, bands=model.BANDS):
    """Per band from 0 to bands - 1: VREG less VREF as a straight line in VREF, and the delay as a
    quadratic in VREG."""
    drops, lines = [], []
    for band in range(bands):
        rows = [(code, value) for (b, code), value in points.items() if b == band]
        if len(rows) < 3:
            raise BenchError(f"band {band} has {len(rows)} line points, 3 are needed")
        references = np.array([vref[code] for code, _ in rows])
        supplies = np.array([value["vreg"] for _, value in rows])
        delays = np.array([value["delay"] for _, value in rows])
        drop, _ = model.fit_polynomial(references - model.VREG_CENTRE, supplies - references, 1)
        line, _ = model.fit_polynomial(supplies - model.VREG_CENTRE, delays, 2)
        if not line[1] < 0:
            raise BenchError(f"band {band}: the delay does not fall as VREG rises")
        drops.append(drop)
        lines.append(line)
    return drops, lines


def period_slope(line, frequency, line_frequency, point):
    """Delay change per second of period between a run at frequency and the band's curve at its VREG."""
    c0, c1, c2 = line
    x = point["vreg"] - model.VREG_CENTRE
    return (point["delay"] - (c0 + c1 * x + c2 * x * x)) / (1 / frequency - 1 / line_frequency)


def detector_terms(normal, swapped, tmode_mv, gain_mv_per_ps):
    """The model's timing offset, DC offset, test-mode feedthrough and test-mode offset (s and V) that
    give a detector's nulls in both port configurations and its offset-trimmed null.

    normal and swapped are (output at quadrature in mV, slope in mV/ps) of the two configurations,
    tmode_mv the test-mode outputs in both, gain the model's detector gain in mV/ps. The model's
    normal null lies timing + offset / gain from quadrature and its swapped null -timing + offset /
    gain; the offset trim nulls the mean of both test-mode outputs, which leaves the model's normal
    null at timing - tmode_offset / gain, and the detector's where its normal output meets that mean.
    """
    values = np.array([*normal, *swapped, *tmode_mv, gain_mv_per_ps], float)
    if values.size != 7 or not np.all(np.isfinite(values)):
        raise BenchError(f"detector readings that are not finite: {values.tolist()}")
    if not (normal[1] < 0 and swapped[1] < 0 and gain_mv_per_ps > 0):
        raise BenchError(f"slopes {normal[1]:.3f} and {swapped[1]:.3f} mV/ps, gain {gain_mv_per_ps:.3f} mV/ps: "
                         "both outputs must fall as the tap moves late")
    null_normal = -normal[0] / normal[1]
    null_swapped = -swapped[0] / swapped[1]
    timing = 0.5 * (null_normal - null_swapped)
    trimmed = (0.5 * (tmode_mv[0] + tmode_mv[1]) - normal[0]) / normal[1]
    return {"timing_offset": timing * 1e-12, "offset": gain_mv_per_ps * 0.5 * (null_normal + null_swapped) * 1e-3,
            "feedthrough": feedthrough(*tmode_mv), "tmode_offset": gain_mv_per_ps * (timing - trimmed) * 1e-3,
            "null_normal_ps": null_normal, "null_swapped_ps": null_swapped, "trimmed_ps": trimmed}


def detector_front(folder, vreg):
    """Gain, filter time constants, timing offset, DC offset and test-mode terms of selector, mixer
    and filter, the output's reach far from quadrature and the filter's common mode."""
    records, common, tap, cpu = detector.front_levels(folder, vreg, ("dsel", "mixer"), FRONT_CHANNELS, "detector",
                                                      [], DETECTOR_STOP, DETECTOR_FIT_START, delays=True)
    # the poles come from the channels near quadrature, where the mixer is linear
    taus = detector.joint_time_constants([records[key] for key in ("N", "S", "NK")])
    level = detector.detector_levels(records, taus)
    gain = -(level["NK"] - level["N"]) / (tap["NK"]["tap"] - tap["N"]["tap"])
    if not gain > 0:
        raise BenchError(f"detector gain {gain:.3f} mV/ps: the output does not fall as the tap moves late")
    quarter = detector.QUADRATURE * 1e12
    lines = [(level[key] + gain * (tap[key]["tap"] - quarter), -gain) for key in ("N", "S")]
    terms = detector_terms(*lines, (level["TN"], level["TS"]), gain)
    return terms | {"gain": gain * 1e9, "taus": sorted(taus), "tmode_mv": (level["TN"], level["TS"]),
                    "limit": output_limit(level["FE"], tap["FE"]["tap"], gain), "far_mv": level["FE"],
                    "far_tap_ps": tap["FE"]["tap"], "common": common["N"]}, cpu


def whole_ip_front(folder, band, code, vdd, gain_v_per_s, gain_vreg_v):
    """The model's detector terms from the whole IP's open-loop calibration runs at a code, with the
    model's gain (V/s, measured at gain_vreg_v), the runs and the CPU.

    The detector bench's drivers give the nominal detector another null than the line's own taps
    (Design notes, Swap trim along the supply path), so the nulls come from the whole IP, as the
    sequencer calibrates it.
    """
    from benches import detector_top

    runs, _, cpu = detector_top.calibration_runs(folder, band, code, vdd)
    return whole_ip_terms(runs, gain_v_per_s, gain_vreg_v), cpu


def whole_ip_terms(runs, gain_v_per_s, gain_vreg_v):
    """detector_terms of whole-IP calibration runs (detector_top.calibration_runs: normal and swap at
    two codes, both test-mode configurations at a third), with the model's gain scaled, as the plant
    scales it, to the mean VREG of the normal runs."""
    from benches import detector_top

    codes, code = detector_top.calibration_codes(runs)
    quarter = detector_top.PERIOD / 4 * 1e12
    lines = [detector_top.crossing_line(runs, mode, codes, quarter) for mode in detector_top.MODES]
    tmode = tuple(detector_top.reading(runs, mode, code, "level_mv") for mode in detector_top.OFFSET_MODES)
    vreg = 0.5e-3 * sum(detector_top.reading(runs, "normal", value, "vreg_mv") for value in codes)
    if not gain_vreg_v > 0:
        raise BenchError(f"the detector gain's VREG {gain_vreg_v!r} V is not positive")
    gain = gain_v_per_s * 1e-9 * vreg / gain_vreg_v
    summary = {key: {name: float(run[name]) for name in ("delay_ps", "vreg_mv", "level_mv")}
               for key, run in runs.items()}
    return detector_terms(*lines, tmode, gain) | {"lines": lines, "tmode_mv": tmode, "codes": codes, "code": code,
                                                  "vreg_v": vreg, "runs": summary}


def feedthrough(normal_mv, swapped_mv):
    """Test-mode feedthrough in V: the part of both test-mode outputs that changes sign with the ports."""
    if not normal_mv * swapped_mv < 0:
        raise BenchError(f"test-mode outputs {normal_mv:+.3f} and {swapped_mv:+.3f} mV: the feedthrough must "
                         "change sign with the ports")
    return 0.5 * (normal_mv - swapped_mv) * 1e-3


def output_limit(level_mv, tap_ps, gain_mv_per_ps, period_ps=detector.PERIOD * 1e12):
    """The filter output's reach in V from a tap early of quadrature, which the triangle through the
    measured gain must overshoot there, or the output has not reached its limit."""
    triangle = gain_mv_per_ps * (period_ps / 4 - tap_ps)
    if not 0 < tap_ps < period_ps / 4:
        raise BenchError(f"the far tap at {tap_ps:.2f} ps does not lie between L and quadrature")
    if not 0 < level_mv < 0.98 * triangle:
        raise BenchError(f"the far tap reads {level_mv:.1f} mV against {triangle:.1f} mV of the triangle: "
                         "the output has not reached its limit")
    return level_mv * 1e-3


def trim_step(values):
    """Mean threshold step in V a trim code from the thresholds in mV at TRIM_CODES: bits 0 to 4, bit 5
    and bit 6 over the 127 codes that they span together."""
    groups = {"bits 0 to 4": values[64] - values[95], "bit 5": values[64] - values[96],
              "bit 6": values[32] - values[96]}
    wrong = [name for name, value in groups.items() if not value > 0]
    if wrong:
        raise BenchError(f"{', '.join(wrong)} do not lower the threshold ({groups})")
    return sum(groups.values()) / 127 * 1e-3


def comparator_trim(folder, vdd, common):
    """Trim step at the filter's common mode, the thresholds in mV and the CPU."""
    probes = {f"T{code}": ("sacomp", code) for code in TRIM_CODES}
    values, cpu = detector.comparator_thresholds(folder, vdd, common, probes, [], "trim")
    thresholds = {code: values[f"T{code}"] for code in TRIM_CODES}
    return trim_step(thresholds), thresholds, cpu


def subfolder(folder, name):
    """A folder inside a run folder with the same ngspice settings."""
    path = Path(folder) / name
    path.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(Path(folder) / ".spiceinit", path / ".spiceinit")
    return path


def worker_count():
    """Runs of the fit side by side: WORKERS, or HABQDLL_MODEL_WORKERS on a machine shared with other runs."""
    text = os.environ.get("HABQDLL_MODEL_WORKERS")
    if text is None:
        return WORKERS
    if not text.isdigit() or int(text) < 1:
        raise BenchError(f"HABQDLL_MODEL_WORKERS={text!r} is not a positive whole number")
    return int(text)


def thread_children(thread):
    """The processes that a thread started and that still run."""
    try:
        return {int(pid) for pid in Path(f"/proc/self/task/{thread}/children").read_text().split()}
    except OSError:
        return set()


def stop_children(thread, spared=frozenset()):
    """Kill the processes that a thread started, but those in spared, which ends the ngspice run it
    waits for."""
    for pid in thread_children(thread) - set(spared):
        try:
            os.kill(pid, signal.SIGKILL)
        except ProcessLookupError:
            pass


class Expand:
    """What a step returns to add steps (name to (function, needs)): they come just before it in the
    order, and then(done) gives the step's result once they have passed."""

    def __init__(self, steps, then):
        self.steps = dict(steps)
        self.then = then


def run_steps(steps, workers):
    """Run steps side by side and return their results by name.

    steps maps a name to (function, needs) in the order of a serial run; function is called with the
    results so far once every step in needs has passed, and steps start in that order as workers come
    free. A step that returns an Expand adds its steps to the run. After a failure no further step
    starts, and the runs of the steps that come later in the order are killed, so the failure raised is
    the first in the order, as in a serial run.
    """
    steps = dict(steps)
    order = list(steps)
    results, failures, running, threads = {}, {}, {}, {}

    def call(name, function):
        # a process that an earlier step left running on this thread (a script beside the fit) is
        # not the step's own, so it is spared when the step is killed
        thread = threading.get_native_id()
        threads[name] = (thread, thread_children(thread))
        return function(results)

    with ThreadPoolExecutor(max_workers=workers) as pool:
        waiting = list(order)
        while True:
            if not failures:
                for name in list(waiting):
                    if len(running) >= workers:
                        break
                    function, needs = steps[name]
                    if all(need in results for need in needs):
                        waiting.remove(name)
                        # each step takes the caller's context, which holds the deck cache
                        running[pool.submit(contextvars.copy_context().run, call, name, function)] = name
            if not running:
                break
            done, _ = wait(running, timeout=1.0, return_when=FIRST_COMPLETED)
            for future in done:
                name = running.pop(future)
                threads.pop(name, None)
                try:
                    value = future.result()
                except Exception as error:
                    failures[name] = error
                    continue
                if not isinstance(value, Expand):
                    results[name] = value
                    continue
                taken = [key for key in value.steps if key in steps]
                if taken:
                    failures[name] = BenchError(f"step {name} adds steps {', '.join(taken)} that exist already")
                    continue
                # the added steps take the place of the step in the order, which follows them
                position = order.index(name)
                order[position:position] = list(value.steps)
                steps |= value.steps
                steps[name] = (value.then, tuple(value.steps))
                waiting = sorted(waiting + list(value.steps) + [name], key=order.index)
            if failures:
                first = min(failures, key=order.index)
                # a later run may start between two checks, so every pass kills again
                for name in running.values():
                    if order.index(name) > order.index(first) and name in threads:
                        stop_children(*threads[name])
    if failures:
        raise failures[min(failures, key=order.index)]
    if waiting:
        raise BenchError(f"steps {', '.join(waiting)} wait for steps that do not exist")
    return results


def ripple_gains(folder, vref, drops, points):
    """VREG ripple per volt of VDD ripple at RIPPLE_CODES from .ac of DAC and regulator, each code into
    the resistance that draws the band's measured line current at its VREG."""
    vreg = [vref[code] + drops[RIPPLE_BAND][0] + drops[RIPPLE_BAND][1] * (vref[code] - model.VREG_CENTRE)
            for code in RIPPLE_CODES]
    ohms = [line_ohms(points, RIPPLE_BAND, supply) for supply in vreg]
    result, cpu = psrr.ac_ripple(folder, RIPPLE_CODES, ohms)
    return [result[code]["gain_vreg"] for code in RIPPLE_CODES], {"ohms": ohms, "ac": result}, cpu


def source_problems(params):
    """Every field whose source is not a run at the fit's corner (or an RTL fact, or the listed
    netlist estimate), as a list of reasons."""
    problems = []
    others = [name for name in ngspice.CORNERS if name != params.corner]
    for item in fields(model.Params):
        if item.name in ("corner", "sources"):
            continue
        text = params.sources.get(item.name)
        if not isinstance(text, str) or not text.strip():
            problems.append(f"{item.name} has no source")
            continue
        lowered = text.lower()
        value = np.asarray(getattr(params, item.name), float)
        if item.name in RTL_FIELDS:
            allowed = text.startswith("RTL:")
        elif item.name in NETLIST_ESTIMATES:
            allowed = text.startswith("estimate from the netlist:")
        elif (item.name in model.Params.LINE_FIELDS + model.Params.LEAN_FIELDS and value.size
              and np.all(np.isnan(value))):
            allowed = text.startswith("not measured")
        else:
            allowed = text.startswith("measured:") and re.search(rf"\b{params.corner}\b", text) is not None
        if not allowed:
            problems.append(f"{item.name}: '{text}' is not a run at {params.corner}")
        banned = [phrase for phrase in BANNED_SOURCES if phrase in lowered]
        banned += [name for name in others if re.search(rf"\b{name}\b", lowered)]
        if banned:
            problems.append(f"{item.name}: '{text}' names {', '.join(banned)}")
    return problems


def fit_for_corner(folder, lean=False, at_comparator_noise=None, workers=None):
    """fit_runs with the fit's ngspice runs in the tree's deck cache (ngspice.cached), so that the
    model bench and the loop bench's lean fit make each shared run once. details["deck_cache"] gives
    the runs and how many came from the cache."""
    with ngspice.cached() as tally:
        params, details = fit_runs(folder, lean, at_comparator_noise, workers)
    details["deck_cache"] = {"hits": tally.hits, "runs": tally.runs, "unkeyed": list(tally.unkeyed)}
    return params, details


def cache_line(owner, details):
    counts = details["deck_cache"]
    return f"{owner}: {counts['hits']} of {counts['runs']} fit runs from the deck cache"


def fit_runs(folder, lean=False, at_comparator_noise=None, workers=None):
    """Measure the blocks at this corner and return the fitted model parameters (also written as JSON).

    at_comparator_noise, if given, is called as the comparator noise estimate starts, once the
    detector's front has passed; the model bench starts the random-jitter estimate there, beside the
    rest of the fit.

    The runs go side by side, at most workers at a time (default worker_count()), in three groups: the
    DAC, the reference and the line, a deck that runs again with its points side by side; then, at
    the lock point, the regulator, the detector's front, the comparator and the duty and receiver runs;
    last the whole IP's runs. The first failure in the order of a serial fit is raised.

    lean fits the model for 3.2 GHz alone, as the loop bench uses it: bands 0 to 2 at 3.2 GHz, with
    neither band 3 nor the period slopes (bands_measured 3), which saves the 2.5 and 4 GHz line runs.
    It also leaves out the comparator noise, the duty gain and buffer term and the receiver's VDD
    sensitivity (NaN, "not measured"), which the loop's trajectory does not read; they took 87 s of
    the model bench's CPU at tt.
    """
    # the comparator noise has its own function; without it the fit cannot finish, so stop before the runs
    if not callable(getattr(comparator, "input_noise", None)):
        raise BenchError("benches/comparator.py has no input_noise(folder, vdd, common): the comparator noise "
                         "cannot be measured")
    folder = Path(folder)
    workers = workers or worker_count()
    point = ngspice.corner()
    name, vdd = point["name"], point["vdd"]
    cpu = {}
    sources = {}

    def run(*decks):
        listed = ", ".join(decks[:-1]) + " and " + decks[-1] if len(decks) > 1 else decks[0]
        return f"{listed} at {name}"

    # DAC, reference and every line point side by side
    bands, decks = line_plan(lean)
    steps = {"dac": (lambda done: dac_curve(subfolder(folder, "dac")), ()),
             "reference": (lambda done: reference_step(subfolder(folder, "reference")), ())}
    steps |= line_steps(folder, vdd, decks)
    done = run_steps(steps, workers)

    vref, cpu["dac"] = done["dac"]
    sources["vref_v"] = f"measured: {run('dac_sweep')}, DC sweep of the DAC alone over every code"
    reference, cpu["reference"] = done["reference"]
    sources["reference_tau_s"] = f"measured: {run('reference')}, VREF after a {VDD_STEP * 1e3:g} mV VDD step, first-order fit"
    sources["reference_vdd_gain"] = f"measured: {run('reference')}, final VREF change per VREF per volt of VDD"

    line, cpu["line"] = {}, 0.0
    measured = {}
    for frequency, _, _, tag in decks:
        deck = deck_name(frequency, tag)
        result, seconds = done[f"line_{deck}"]
        cpu["line"] += seconds + done[f"preset_{deck}"][1]
        for place, value in result.items():
            print(line_point_line(place, value, frequency, tag), file=sys.stderr)
        if tag:
            trimmed = result
        else:
            measured[frequency] = result
    for band in bands:
        line.update({point: value for point, value in measured[BAND_HZ[band]].items() if point[0] == band})
    drops, lines = fit_line(vref, line, len(bands))
    frequencies = [BAND_HZ[band] if band in bands else math.nan for band in range(model.BANDS)]
    drops += [[math.nan] * 2] * (model.BANDS - len(bands))
    lines += [[math.nan] * 3] * (model.BANDS - len(bands))
    line_decks = run(*sorted({measured[BAND_HZ[band]][(band, LINE_CODES[0])]["deck"] for band in bands}))
    sources["drop_v"] = f"measured: {line_decks}, VREG of the line runs less the DAC's VREF, straight line per band"
    sources["line_s"] = (f"measured: {line_decks}, L to P2 at codes {', '.join(map(str, LINE_CODES))} of bands 0 to 2 "
                         "at 3.2 GHz" + ("; band 3 not measured (fit for 3.2 GHz)" if lean else " and band 3 at 2.5 GHz"))
    sources["line_frequency_hz"] = f"measured: {line_decks}, frequency of each band's line run"
    sources["bands_measured"] = f"measured: {line_decks}, bands 0 to {len(bands) - 1} with line runs"
    slopes, supplies = [math.nan, math.nan], [math.nan, math.nan]
    if not lean:
        slopes, supplies = [], []
        for frequency, (band, code) in SLOPE_POINTS:
            point = measured[frequency][(band, code)]
            slopes.append(period_slope(lines[band], frequency, BAND_HZ[band], point))
            supplies.append(point["vreg"])
        if not supplies[0] < supplies[1]:
            raise BenchError("the slow-edge slope point does not lie below the fast-edge one in VREG")
    slope_decks = run(*(measured[frequency][point]["deck"] for frequency, point in SLOPE_POINTS)) if not lean else ""
    sources["line_period_slope"] = ("not measured (fit for 3.2 GHz)" if lean else
                                    f"measured: {slope_decks}, band 2 code 6 at 2.5 GHz and band 0 code 121 at 4 GHz "
                                    "against the curves of their bands")
    sources["line_period_vreg"] = "not measured (fit for 3.2 GHz)" if lean else f"measured: {slope_decks}, VREG of those runs"

    base = line_point_details(line[(TRIM_BAND, TRIM_CODE)]["path"], 1 / NOMINAL_HZ)
    moved = line_point_details(trimmed[(TRIM_BAND, TRIM_CODE)]["path"], 1 / NOMINAL_HZ)
    half_step = (moved["half_line"] - base["half_line"]) / TRIM_PROBE
    duty_step = (moved["duty"] - base["duty"]) / TRIM_PROBE
    if not half_step > 0 or not duty_step > 0:
        raise BenchError(f"trim steps of {half_step * 1e12:.3f} ps (HTRIM) and {duty_step * 1e12:.3f} ps (DTRIM): "
                         "a higher code must lengthen stages 3 and 4 and L's high time")
    for key in ("half_line_error_s", "duty_error_s", "line_duty_drift_s", "half_line_step_s", "duty_step_s"):
        sources[key] = (f"measured: {run(line[(TRIM_BAND, TRIM_CODE)]['deck'], trimmed[(TRIM_BAND, TRIM_CODE)]['deck'])}, "
                        f"band {TRIM_BAND} code {TRIM_CODE} at 3.2 GHz, trims 16 and {16 + TRIM_PROBE}")

    ripple, ripple_details, cpu["ripple"] = ripple_gains(folder, vref, drops, line)
    sources["regulator_vdd_ripple"] = (
        f"measured: {run(*(f'ripple_ac{code}' for code in RIPPLE_CODES))}, .ac of DAC and regulator at 100 MHz at "
        f"codes {', '.join(map(str, RIPPLE_CODES))}, each into the resistance that draws band {RIPPLE_BAND}'s line "
        f"current of {run(line[(RIPPLE_BAND, LINE_CODES[0])]['deck'])} at its VREG")

    # partial parameters give the lock point, where the regulator, the detector and the receiver are measured
    draft = model.Params(
        corner=name, vref_v=[float(v) for v in vref], reference_tau_s=reference["tau"],
        reference_vdd_gain=reference["gain"], regulator_wn_rad_s=2 * math.pi * 50e6, regulator_zeta=1.0,
        regulator_vdd_dc=0.0, regulator_vdd_ripple=ripple, drop_v=drops,
        line_s=lines, line_frequency_hz=frequencies, line_period_slope=slopes, line_period_vreg=supplies,
        bands_measured=len(bands),
        detector_gain_v_per_s=7e9, detector_vreg_v=0.45,
        detector_limit_v=0.35, filter_taus_s=[1e-9, 1.5e-9], detector_offset_v=0.0, timing_offset_s=0.0,
        tmode_feedthrough_v=0.0, tmode_offset_v=0.0, trim_step_v=1e-3, comparator_noise_v=0.0,
        duty_gain_v_per_s=3.5e9, duty_buffer_v=0.0, duty_error_s=base["duty"],
        duty_step_s=duty_step, line_duty_drift_s=base["drift"], half_line_error_s=base["half_line"],
        half_line_step_s=half_step, receiver_vdd_s_per_v=0.0,
        output_path_ratio=OUTPUT_PATH_RATIO).check()
    lock_band = draft.search_band(NOMINAL_HZ)
    if lock_band is None:
        raise BenchError("no band reaches a quarter period at 3.2 GHz")
    lock_code = draft.lock_code(lock_band, NOMINAL_HZ)
    if lock_code is None:
        raise BenchError(f"band {lock_band} has no lock code at 3.2 GHz")
    code = int(min(max(round(lock_code), 0), model.CODES - 1 - REGULATOR_CODES))
    lock_vreg = draft.vreg(lock_band, code, NOMINAL_HZ)

    ohms = line_ohms(line, lock_band, lock_vreg)

    # regulator, detector, comparator, duty mode and receiver at the lock point, side by side
    steps = {"regulator": (lambda done: regulator(subfolder(folder, "regulator"), code, lock_band, vdd, ohms), ()),
             "detector": (lambda done: detector_front(subfolder(folder, "detector"), lock_vreg), ())}
    if not lean:
        steps["comparator noise"] = (lambda done: comparator.input_noise(folder, vdd, done["detector"][0]["common"]),
                                     ("detector",))
    # the random-jitter estimate starts late enough that a fit stopping in the comparator noise wastes
    # little of it, and early enough that it ends about with the whole-IP runs
    if at_comparator_noise is not None:
        steps["random-jitter estimate"] = (lambda done: at_comparator_noise(), ("detector",))
    steps["trim"] = (lambda done: comparator_trim(subfolder(folder, "trim"), vdd, done["detector"][0]["common"]),
                     ("detector",))
    if not lean:
        steps["duty"] = (lambda done: duty.gain_and_buffer(subfolder(folder, "duty"), lock_vreg, DETECTOR_STOP,
                                                           DETECTOR_FIT_START), ())
        steps["receiver"] = (lambda done: rx.supply_sensitivity(subfolder(folder, "rx"), vdd, lock_vreg), ())
    done = run_steps(steps, workers)

    ldo, cpu["regulator"] = done["regulator"]
    sources["regulator_wn_rad_s"] = (f"measured: {run('regulator')}, VREG after a code step {code} to "
                                     f"{code + REGULATOR_CODES}, line running in band {lock_band} at 3.2 GHz, period "
                                     "averaged, second-order fit")
    sources["regulator_zeta"] = sources["regulator_wn_rad_s"]
    sources["regulator_vdd_dc"] = (f"measured: {run('supply')}, regulator alone at DC operating points at VDD "
                                   f"+-{VDD_STEP * 1e3:g} mV into {ohms:.1f} ohm, the band {lock_band} line current "
                                   f"of {run(line[(lock_band, LINE_CODES[0])]['deck'])}")

    front, cpu["detector"] = done["detector"]
    for key in ("detector_gain_v_per_s", "filter_taus_s"):
        sources[key] = (f"measured: {run('detector')}, selector, mixer and filter at VREG {lock_vreg:.4f} V, normal, "
                        "swapped and +5 ps")
    nulls = front
    if lean:
        # the loop bench replaces these with its own whole-IP runs at its lock estimate
        for key in DETECTOR_NULL_FIELDS:
            sources[key] = (f"measured: {run('detector')}, selector, mixer and filter at VREG {lock_vreg:.4f} V, "
                            "normal, swapped and both test-mode configurations")
    sources["detector_vreg_v"] = f"measured: {run('detector')}, the fitted VREG of the lock point, where it ran"
    sources["detector_limit_v"] = (f"measured: {run('detector')}, filter output with the tap {FAR_OFFSET_PS:+g} ps "
                                   "from quadrature, settled level")

    unmeasured = "not measured (fit for the loop bench's model comparison, whose trajectory runs without it)"
    noise, noise_details = math.nan, {}
    if lean:
        sources["comparator_noise_v"] = unmeasured
    else:
        noise, noise_details, cpu["comparator noise"] = done["comparator noise"]
        sources["comparator_noise_v"] = (f"measured: {run('ladder', 'kicks', 'device_noise', 'source_noise')}, comparator "
                                         f"input noise at code 64 with its filter at a common mode of {front['common']:.4f} V, "
                                         "charge kicks and .noise at their bias points (an estimate, as ngspice's transient "
                                         "has no device noise)")

    trim, thresholds, cpu["trim"] = done["trim"]
    sources["trim_step_v"] = (f"measured: {run('trim')}, comparator thresholds at codes "
                              f"{', '.join(map(str, TRIM_CODES))} at the filter's common mode of {front['common']:.4f} V "
                              "in normal mode, bits 0 to 6 summed over 127 codes")

    terms, receiver = {"gain_mv_per_ps": math.nan, "buffer_mv": math.nan}, math.nan
    if lean:
        for key in ("duty_gain_v_per_s", "duty_buffer_v", "receiver_vdd_s_per_v"):
            sources[key] = unmeasured
    else:
        terms, cpu["duty"] = done["duty"]
        sources["duty_gain_v_per_s"] = (f"measured: {run('duty_gain')}, selector, mixer and filter in duty mode at VREG "
                                        f"{lock_vreg:.4f} V, both polarities at a high-time error of "
                                        f"{duty.SEED_ERROR_PS:+g} ps, half their difference")
        sources["duty_buffer_v"] = f"measured: {run('duty_gain')}, same channels, half the sum of both polarities"

        receiver, cpu["receiver"] = done["receiver"]
        sources["receiver_vdd_s_per_v"] = (f"measured: {run('rx_supply_low', 'rx_supply_high')}, CK delay of rx with the line "
                                           f"as load at 3.2 GHz, VREG {lock_vreg:.4f} V, largest change within "
                                           f"{rx.SUPPLY_CYCLES} cycles of a VDD step of -{rx.SUPPLY_STEP_MV:g} and "
                                           f"+{rx.SUPPLY_STEP_MV:g} mV")

    if not lean:
        # the whole IP's runs take half the fit's CPU, so they come after every shorter measurement and
        # a fit that stops in the comparator noise does not pay for them
        whole = subfolder(folder, "whole_ip")
        # no other fit makes these runs, so they stay out of the deck cache
        with deck_cache.disabled():
            nulls, cpu["whole IP"] = whole_ip_front(whole, lock_band, code, vdd, front["gain"], lock_vreg)
        for key in DETECTOR_NULL_FIELDS:
            sources[key] = (f"measured: {run('whole_ip')}, the whole IP open-loop at band {lock_band}, normal and swapped "
                            f"at codes {nulls['codes'][0]} and {nulls['codes'][1]}, both test-mode configurations at "
                            f"code {code}, with the detector's gain")

    sources["output_path_ratio"] = ("estimate from the netlist: stages from CK to the interpolator output against the "
                                    "two of L to P2; no figure of the model reads the output error")
    sources["latency_updates"] = "RTL: DAC selects are decoded from the code register without a pipeline stage"

    params = model.Params(
        **{**draft.__dict__, "regulator_wn_rad_s": ldo["wn"], "regulator_zeta": ldo["zeta"],
           "regulator_vdd_dc": ldo["vdd_dc"], "detector_gain_v_per_s": front["gain"], "detector_vreg_v": lock_vreg,
           "detector_limit_v": front["limit"], "filter_taus_s": front["taus"],
           "detector_offset_v": nulls["offset"], "timing_offset_s": nulls["timing_offset"],
           "tmode_feedthrough_v": nulls["feedthrough"], "tmode_offset_v": nulls["tmode_offset"],
           "trim_step_v": trim, "comparator_noise_v": noise,
           "duty_gain_v_per_s": terms["gain_mv_per_ps"] * 1e9, "duty_buffer_v": terms["buffer_mv"] * 1e-3,
           "receiver_vdd_s_per_v": receiver, "sources": sources}).check()
    problems = source_problems(params)
    if problems:
        raise BenchError("; ".join(problems))
    params.save(folder / "model_params.json",
                generator=(f"generated by benches/model.py (fit_for_corner{', lean, for the loop bench' if lean else ''}), "
                           f"HABQDLL_CORNER={name} python3 benches/{'loop' if lean else 'model'}.py"))
    details = {"cpu": cpu, "lock_band": lock_band, "lock_code": lock_code, "lock_vreg": lock_vreg,
               "regulator": ldo, "front": front, "nulls": nulls, "ripple": ripple_details, "line_ohms": ohms,
               "thresholds": thresholds, "duty": terms, "noise": noise_details}
    return params, details


def cold_start_line(case):
    """The stderr line of a cold start from reset (model.cold_start)."""
    if case["locked"]:
        outcome = f"LOCK in band {case['band']} at code {case['code']}"
    else:
        outcome = f"no LOCK, {case['reason']}, in band {case['band']} at code {case['code']}"
    return (f"model: cold start at {case['frequency_hz'] / 1e9:.3f} GHz: {outcome} after {case['updates']} updates "
            f"({case['seconds'] * 1e6:.2f} us), regulator wait {case['wait']} updates")


def figures(params):
    """Lock time, tracking bandwidth, VDD steps and cold starts of the model at this corner
    (model.corner_figures), with every case on stderr."""
    results = model.corner_figures(params)
    for case in results["lock"]:
        frequency, band, code = case["frequency_hz"], case["edge_band"], case["edge_code"]
        label = f"{frequency / 1e9:.3f} GHz" + (f" (band {band} lock near code {code})" if band is not None else "")
        if "reason" in case:
            print(f"model: lock at {label}: {case['reason']}", file=sys.stderr)
            continue
        print(f"model: lock at {label}: {case['seconds'] * 1e6:.3f} us, band {case['band']}, code "
              f"{case['code']}, {case['updates']} updates", file=sys.stderr)
    for step in results["steps"]:
        print(f"model: VDD step {step['size_v'] * 1e3:+.0f} mV at {step['frequency_hz'] / 1e9:g} GHz: excursion "
              f"{step['excursion_s'] * 1e12:.3f} ps, LOCK held {step['held']}", file=sys.stderr)
    for case in results["cold_start"]:
        print(cold_start_line(case), file=sys.stderr)
    ripple = results["ripple"]
    print(f"model: ripple of 30 mV at 100 MHz at {len(ripple['jitters_s'])} phases: tap jitter "
          f"{', '.join(f'{jitter * 1e12:.3f}' for jitter in ripple['jitters_s'])} ps pk-pk, LOCK held "
          f"{ripple['held']}", file=sys.stderr)
    return results


def parameter_lines(params):
    lines = []
    for key, value in params.__dict__.items():
        if key in ("corner", "sources", "vref_v", "line_frequency_hz"):
            continue
        array = np.asarray(value, float)
        if array.ndim == 0:
            lines.append(f"model_{key} = {float(array):.6g}")
        else:
            for index, item in np.ndenumerate(array):
                lines.append(f"model_{key}_{'_'.join(map(str, index))} = {item:.6g}")
    vref = np.asarray(params.vref_v)
    lines += [f"model_vref_code0_v = {vref[0]:.6g}", f"model_vref_code127_v = {vref[-1]:.6g}",
              f"model_dac_lsb_mv = {1e3 * (vref[-1] - vref[0]) / 127:.6g}"]
    return lines


def compare_with_committed(committed, vref, reference):
    """Differences of a fresh DAC curve and reference step from a committed fit, and the tracking
    bandwidth of both. Returns (worst VREF difference in V, relative tau difference, list of reasons)."""
    vref = np.asarray(vref, float)
    if vref.shape != (model.CODES,):
        raise BenchError(f"the DAC sweep gave {vref.size} codes, {model.CODES} are needed")
    difference = vref - np.asarray(committed.vref_v, float)
    worst = float(np.max(np.abs(difference)))
    tau = reference["tau"] / committed.reference_tau_s - 1
    reasons = []
    if worst > CHECK_VREF_V:
        code = int(np.argmax(np.abs(difference)))
        reasons.append(f"the DAC curve moved from the committed fit by {difference[code] * 1e3:+.3f} mV at code {code}")
    if abs(tau) > CHECK_TAU:
        reasons.append(f"the reference time constant moved by {tau * 100:+.1f}% from the committed fit")
    return worst, tau, reasons


ESTIMATE = ("import json, sys\n"
            "from benches import noise\n"
            "figures = noise.rj_estimate(sys.argv[1])\n"
            "kept = {key: float(value) for key, value in figures.items() if isinstance(value, (int, float))}\n"
            "open(sys.argv[2], 'w').write(json.dumps(kept))\n")


def start_estimate(folder, minutes=30):
    """benches/noise.py's rj_estimate beside the fit; its figures come back as JSON (estimate_figures)."""
    folder = Path(folder)
    return ngspice.Beside(ESTIMATE, [folder, folder / "rj_estimate.json"], folder / "rj_estimate.log",
                          folder / "rj_estimate.json", minutes)


def estimate_figures(path):
    figures = json.loads(Path(path).read_text())
    if not isinstance(figures, dict) or "rj_ps" not in figures:
        raise ValueError("the estimate's figures hold no rj_ps")
    return figures


def save_estimate(params_path, corner, estimate):
    """The random-jitter estimate beside a saved fit, as <corner>_jitter.json with its lock point."""
    # benches/noise.py imports its neighbours by their bare names, so it is loaded only for a save
    from benches import noise

    band, code = noise.LOCK[corner]
    path = Path(params_path).with_name(f"{Path(params_path).stem}_jitter.json")
    point = {"frequency_hz": noise.FREQUENCY, "band": band, "code": code, "interpolator_code": noise.PI_CODE,
             "low_hz": noise.LOW_HZ, "high_hz": noise.HIGH_HZ}
    generator = (f"generated by make model-params (HABQDLL_CORNER={corner} python3 benches/model.py --save "
                 f"{params_path}), rj_estimate of benches/noise.py beside the fit")
    jitter.save_estimate(path, corner, estimate, point, generator)
    return path


def check(path):
    """Short check that the DAC and reference at this corner still give the committed model fit."""
    committed = model.Params.load(path)
    corner = ngspice.corner()["name"]
    if committed.corner != corner:
        raise BenchError(f"{path} holds the {committed.corner} fit, and this run is at {corner}")
    folder = ngspice.workdir("model_check")
    vref, _ = dac_curve(folder)
    reference, _ = reference_step(folder)
    worst, tau, reasons = compare_with_committed(committed, vref, reference)
    fresh = model.Params(**{**committed.__dict__, "vref_v": [float(v) for v in vref],
                            "reference_tau_s": reference["tau"]}).check()
    print(f"check_vref_worst_mv = {worst * 1e3:.4f}")
    print(f"check_reference_tau_pct = {tau * 100:.3f}")
    # the committed fit's own figure is the model bench's tracking_bw_mhz at this corner
    print(f"check_tracking_bw_mhz = {model.tracking_bandwidth(fresh, FAST_HZ) / 1e6:.4f}")
    for reason in reasons:
        print(f"model check: {reason}")
    print(f"check_ok = {int(not reasons)}")
    return 1 if reasons else 0


def main(argv=None):
    args = sys.argv[1:] if argv is None else argv
    if len(args) not in (0, 2) or (args and args[0] not in ("--check", "--save")):
        raise ValueError("usage: model.py [--check PARAMS.json | --save PARAMS.json]")
    if args and args[0] == "--check":
        return check(args[1])
    started = ngspice.total_cpu()
    folder = ngspice.workdir("model")
    # the estimate reads nothing that the fit makes, so it runs beside the fit and ends with the bench
    estimates = []
    try:
        return fit_and_report(args, started, folder, estimates)
    finally:
        for rj in estimates:
            rj.stop()


def fit_and_report(args, started, folder, estimates):
    """The fit, its figures and the random-jitter estimate, which the fit starts (start_estimate) with its
    comparator noise and appends to estimates."""
    params, details = fit_for_corner(
        folder, at_comparator_noise=lambda: estimates.append(start_estimate(ngspice.workdir("model_noise"))))
    if len(estimates) != 1:
        raise BenchError(f"the fit started {len(estimates)} random-jitter estimates, not one")
    rj = estimates[0]
    if args:
        params.save(args[1], generator=f"generated by make model-params (HABQDLL_CORNER={params.corner} "
                                       f"python3 benches/model.py --save {args[1]})")
    band, code = details["lock_band"], details["lock_code"]
    gain = params.gain_s_per_code(band, int(round(code)), NOMINAL_HZ)
    print(f"model: lock at 3.2 GHz in band {band} near code {code:.1f}, VREG {details['lock_vreg']:.4f} V, "
          f"{gain * 1e12:.3f} ps a code; detector bench nulls {details['front']['null_normal_ps']:+.3f} ps normal, "
          f"{details['front']['null_swapped_ps']:+.3f} ps swapped", file=sys.stderr)
    nulls = details["nulls"]
    print(f"model: whole IP at codes {nulls['codes'][0]} and {nulls['codes'][1]}: nulls {nulls['null_normal_ps']:+.3f} ps "
          f"normal, {nulls['null_swapped_ps']:+.3f} ps swapped, offset-trimmed normal null {nulls['trimmed_ps']:+.3f} ps, "
          f"test mode {nulls['tmode_mv'][0]:+.3f} and {nulls['tmode_mv'][1]:+.3f} mV", file=sys.stderr)
    print(f"whole_ip_null_normal_ps = {nulls['null_normal_ps']:.4f}")
    print(f"whole_ip_null_swapped_ps = {nulls['null_swapped_ps']:.4f}")
    print(f"whole_ip_offset_trimmed_ps = {nulls['trimmed_ps']:.4f}")
    ldo = details["regulator"]
    print(f"model: regulator step of {ldo['size'] * 1e3:.3f} mV on VREG for {ldo['reference'] * 1e3:.3f} mV on VREF, "
          f"fn {ldo['wn'] / 2 / math.pi / 1e6:.1f} MHz, zeta {ldo['zeta']:.3f}, fit rms {ldo['fit_rms']:.3f} of the step",
          file=sys.stderr)
    ripple = details["ripple"]
    for ripple_code, ohms in zip(RIPPLE_CODES, ripple["ohms"]):
        ac = ripple["ac"][ripple_code]
        print(f"model: ripple at code {ripple_code:3d} into {ohms:.1f} ohm (VREG {ac['dc_vreg']:.4f} V): "
              f"{ac['gain_vreg'] * 30:.3f} mV on VREG and {ac['gain_vref'] * 30:.3f} mV on VREF for 30 mV",
              file=sys.stderr)
    front = details["front"]
    print(f"model: detector bench test mode {front['tmode_mv'][0]:+.3f} mV normal, {front['tmode_mv'][1]:+.3f} mV swapped; "
          f"tap at {front['far_tap_ps']:.2f} ps reads {front['far_mv']:.1f} mV; filter common mode "
          f"{front['common']:.4f} V", file=sys.stderr)
    listing = ", ".join(f"{trim_code}: {value:+.2f}" for trim_code, value in details["thresholds"].items())
    print(f"model: comparator thresholds in mV by trim code {listing}", file=sys.stderr)
    duty_terms = details["duty"]
    print(f"model: duty outputs {duty_terms['direct_mv']:+.3f} mV direct and {duty_terms['inverted_mv']:+.3f} mV "
          f"inverted for {duty.SEED_ERROR_PS:+g} ps, buffer term {duty_terms['buffer_mv']:+.3f} mV", file=sys.stderr)
    parts = details["noise"]
    print(f"model: comparator noise {params.comparator_noise_v * 1e3:.3f} mV rms (comparator "
          f"{parts.get('comparator_v', math.nan) * 1e3:.3f}, filter {parts.get('filter_v', math.nan) * 1e3:.3f} mV), "
          "an estimate from .noise and charge-kick sensitivities", file=sys.stderr)
    for part, seconds in details["cpu"].items():
        print(f"model: {part} runs {seconds:.1f} s of CPU", file=sys.stderr)
    print(cache_line("model", details), file=sys.stderr)

    results = figures(params)
    for line in parameter_lines(params):
        print(line)
    print(f"lock_band_3g2 = {band}")
    print(f"lock_code_3g2 = {code:.2f}")
    print(f"line_gain_ps_per_code_3g2 = {gain * 1e12:.4f}")
    for key in ("lock_time_us", "tracking_bw_mhz", "vdd_step_excursion_ps", "ripple_phase_spread_pct"):
        if key in results:
            print(f"{key} = {results[key]:.4f}")
    for key, reason in results["failures"].items():
        print(f"model: {key} cannot be given: {reason}", file=sys.stderr)
    print(f"vdd_step_lock = {results['vdd_step_lock']}")
    print(f"cold_start_lock = {results['cold_start_lock']}")
    print(f"lock_cases = {results['lock_cases']}")
    print(f"model_cpu_s = {ngspice.total_cpu() - started:.1f}")

    # the random-jitter estimate comes from its own bench's function, never from this model
    try:
        estimate = rj.result(estimate_figures)
        rj_ps = float(estimate["rj_ps"])
    except (ngspice.SimulationError, TypeError, ValueError) as error:
        print(f"model: the random-jitter estimate failed: {error}", file=sys.stderr)
        return 1
    print("model: rj_ps is an estimate from .noise and stage sensitivities, not a measured jitter", file=sys.stderr)
    print(f"rj_ps = {rj_ps:.4f}")
    for key, value in estimate.items():
        if key != "rj_ps" and isinstance(value, (int, float)):
            print(f"rj_{key} = {float(value):.4f}")
    if args:
        save_estimate(args[1], params.corner, estimate)
    # a row that the model cannot give is left unprinted, so sign-off fails it as missing, and the bench
    # ends normally so that the rows it did give are still judged
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ngspice.SimulationError, measure.MeasureError, model.ModelError, BenchError, OSError,
            ValueError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
