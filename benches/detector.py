#!/usr/bin/env python3
import os
import pickle
import random
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from habqdll import calibration, measure, model, ngspice, rawfile  # noqa: E402
from habqdll.calibration import CalibrationError  # noqa: E402
from habqdll.measure import MeasureError  # noqa: E402
from benches import comparator  # noqa: E402

PERIOD = 312.5e-12
QUADRATURE = PERIOD / 4
EDGE = 25e-12
UPDATE = 16 * PERIOD
OFFSETS_PS = (-10, -3, 0, 3, 10)
FIT_SPAN_PS = 3.5
TMODE_RELEASE = 11e-9
TMODE_OFFSET_PS = 10
STOP = 26e-9
SETTLE_TOLERANCE = 0.02

# line supply near lock, as a fraction of VDD
VREG_FRACTION = {"tt": 0.71, "ss": 0.76, "ff": 0.66}

# mismatch run
SIGMA = 15e-3
SEEDS = tuple(range(1, 13))
# second set of twelve draws, each from one stream over the three cells
STREAM_SEEDS = 1000
SECOND_SEEDS = tuple(range(1001, 1013))
SLOPE_PS = 5.0
# The nominal run ends a whole number of periods after time 0, so that its last point, from which
# every seed deck starts, has the clock phase of time 0.
NOMINAL_STOP = 28 * PERIOD
NOMINAL_FIT_START = 3e-9
# 4 ns moved the fitted levels by under 0.11 mV (0.02 ps) in normal and swap mode and 0.26 mV in test
# mode against 5 ns (tt, seeds 1 to 12), and saves a fifth of the seed runs. The fit reads whole
# periods, the last of them ending at 3.75 ns, so the run stops just after it.
SEED_STOP = 3.76e-9
FIT_START = 2.5e-9
# 4 ps moves a null by under 0.1 ps against 2 ps, and takes 40% less CPU
MISMATCH_STEP = 4e-12
SEARCH_SPAN = 0.1
SEARCH_STEPS = 8
SEARCH_CELLS = 2 ** SEARCH_STEPS
# The clock falls once the operating point is in place, and the decision keeps 0.5 ns to resolve
SEARCH_FALL = 0.05e-9
SEARCH_READ = SEARCH_FALL + 0.5e-9
# cells either side of the summed threshold where the final-code search starts
GUESS_CELLS = 4
CHECK_READ = 0.5e-9
CHECK_STOP = 7e-9
AGREEMENT_PS = 0.2

# selects of each detector mode, all others low
MODES = {"normal": ("LS0", "RS1"), "swap": ("LS1", "RS0"), "half": ("LS1", "RS2"),
         "duty": ("LS0", "DM"), "duty_inverted": ("LS2", "DM")}
SELECTS = ("LS0", "LS1", "LS2", "RS0", "RS1", "RS2", "DM")

# calibration channels: mode, test mode, tap offset in ps
CHANNELS = {"N": ("normal", False, 0.0), "S": ("swap", False, 0.0),
            "TN": ("normal", True, 0.0), "TS": ("swap", True, 0.0)}
SLOPE_CHANNELS = {"NK": ("normal", False, SLOPE_PS), "SK": ("swap", False, SLOPE_PS)}
# The loop moves the tap through the line's supply, which is also the detector's, so each mode's slope
# is read along that path: the tap PATH_PS late with VREG lowered by PATH_PS over the line's gain.
PATH_PS = 4.0
PATH_CHANNELS = {"NP": ("normal", False, PATH_PS), "SP": ("swap", False, PATH_PS)}
# clocks start at once, from mid-rail
START = 0.0
START_RAMP = 20e-12


def window_mean(t, v, start, stop):
    """Time average of v over [start, stop], trapezoidal on the simulator's own time points."""
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    if t.size != v.size or t.size < 2:
        raise MeasureError("waveform needs matching time and value arrays")
    if not (t[0] <= start < stop <= t[-1]):
        raise MeasureError(f"window {start:.3e} to {stop:.3e} s lies outside the run")
    grid = np.concatenate(([start], t[(t > start) & (t < stop)], [stop]))
    values = np.interp(grid, t, v)
    return float(np.trapezoid(values, grid) / (stop - start))


def window_peak(t, v, start, stop, centre):
    """Largest deviation of v from centre inside [start, stop]."""
    t = np.asarray(t, float)
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasureError("no samples in the ripple window")
    return float(np.max(np.abs(np.asarray(v, float)[inside] - centre)))


def null_fit(delays, outputs, span):
    """Slope and zero crossing of a straight line through the points within span of the crossing.

    The points nearest the sign change are found first, so a curve that never changes sign fails.
    """
    delays = np.asarray(delays, float)
    outputs = np.asarray(outputs, float)
    if delays.size != outputs.size or delays.size < 2:
        raise MeasureError("delays and outputs must match, two or more")
    order = np.argsort(delays)
    delays, outputs = delays[order], outputs[order]
    signs = np.sign(outputs)
    change = np.nonzero(signs[:-1] * signs[1:] < 0)[0]
    if change.size != 1:
        raise MeasureError(f"the output changes sign {change.size} times over the sweep")
    k = change[0]
    rough = delays[k] - outputs[k] * (delays[k + 1] - delays[k]) / (outputs[k + 1] - outputs[k])
    near = np.abs(delays - rough) <= span
    if np.count_nonzero(near) < 2:
        near[[k, k + 1]] = True
    slope, intercept = np.polyfit(delays[near], outputs[near], 1)
    if slope == 0:
        raise MeasureError("flat detector characteristic")
    return float(slope), float(-intercept / slope)


def settle_time(t, v, start, final, tolerance, average):
    """Time after start from which the running mean of v over average stays within tolerance of final.

    The tolerance is relative to the step from the value at start to final.
    """
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    if t.size < 2 or t[-1] < start + average:
        raise MeasureError("the run ends before the settling window")
    grid = np.arange(start, t[-1], average / 16)
    values = np.interp(grid, t, v)
    cumulative = np.concatenate(([0.0], np.cumsum(0.5 * (values[1:] + values[:-1]) * np.diff(grid))))
    width = 16
    mean = (cumulative[width:] - cumulative[:-width]) / (grid[width:] - grid[:-width])
    centre = grid[width:] - average / 2
    step = abs(final - values[0])
    if step == 0:
        raise MeasureError("no step to settle from")
    outside = np.nonzero(np.abs(mean - final) > tolerance * step)[0]
    if outside.size == 0:
        return 0.0
    if outside[-1] == mean.size - 1:
        raise MeasureError("the output has not settled by the end of the run")
    return float(centre[outside[-1] + 1] - start)


def driver(name, node, source):
    """A VREG inverter pair fed through 50 ohm, standing in for a line output."""
    return [f"R{name} {source} {name}A 50",
            f"N{name}1n {name}B {name}A 0 0 nmos_rvt nfin=2",
            f"N{name}1p {name}B {name}A VREG VREG pmos_rvt nfin=2",
            f"N{name}2n {node} {name}B 0 0 nmos_rvt nfin=8",
            f"N{name}2p {node} {name}B VREG VREG pmos_rvt nfin=8"]


def clock(name, node):
    return [f"R{name} CKS {name}A 50",
            f"N{name}1n {name}B {name}A 0 0 nmos_rvt nfin=2",
            f"N{name}1p {name}B {name}A VDD VDD pmos_rvt nfin=2",
            f"N{name}2n {node} {name}B 0 0 nmos_rvt nfin=4",
            f"N{name}2p {node} {name}B VDD VDD pmos_rvt nfin=4"]


def pulse(delay, rising=True):
    low, high = ("0", "{vreg}") if rising else ("{vreg}", "0")
    return f"pulse({low} {high} {delay:.4e} {EDGE} {EDGE} {PERIOD / 2 - EDGE:.4e} {PERIOD:.4e})"


def channel(name, offset_ps, tmode, vreg):
    """Selector, mixer, low-pass and comparator, with their own L, LB, P2 and P6 drivers."""
    start = 0.5e-9
    rf = start + QUADRATURE + offset_ps * 1e-12
    lines = [f"VL{name} S{name}L 0 {pulse(start)}",
             f"VLB{name} S{name}LB 0 {pulse(start, False)}",
             f"VR{name} S{name}R 0 {pulse(rf)}",
             f"VRB{name} S{name}RB 0 {pulse(rf, False)}"]
    for signal in ("L", "LB", "R", "RB"):
        lines += driver(f"D{name}{signal}", f"{name}{signal}", f"S{name}{signal}")
    lines += clock(f"K{name}", f"{name}CLK")
    lines += select_lines(name, "normal")
    controls = " ".join(f"{name}{select}" for select in SELECTS)
    trims = " ".join("VDD" if bit else "0" for bit in calibration.code_bits(calibration.CENTRE))
    lines += [f"X{name}S {name}L {name}LB {name}R {name}RB 0 VREG {controls} "
              f"{name}LO {name}LOB {name}RF {name}RFB VREG 0 dsel",
              f"X{name}M {name}LO {name}LOB {name}RF {name}RFB {tmode} {name}MP {name}MN VREG 0 mixer",
              f"X{name}F {name}MP {name}MN {name}FP {name}FN 0 lpf",
              f"X{name}C {name}FP {name}FN {name}CLK {trims} {name}Q {name}QB VDD 0 sacomp",
              f"N{name}L1 {name}LQ {name}Q 0 0 nmos_rvt nfin=2",
              f"N{name}L2 {name}LQ {name}Q VDD VDD pmos_rvt nfin=2",
              f"N{name}L3 {name}LQB {name}QB 0 0 nmos_rvt nfin=2",
              f"N{name}L4 {name}LQB {name}QB VDD VDD pmos_rvt nfin=2",
              f"C{name}LQ {name}LQ 0 {{cwire}}",
              f"C{name}LQB {name}LQB 0 {{cwire}}",
              f".nodeset v({name}Q)=0 v({name}QB)={{vdd}}",
              # start the filter at its common mode, so the slow corner settles inside the run
              f".ic v({name}FP)={vreg / 2:.4f} v({name}FN)={vreg / 2:.4f}"]
    return lines


def build(folder, vreg):
    lines = ["detector testbench"] + ngspice.header(folder) + [
        f".param vreg={vreg:.5f}",
        "VDD VDD 0 {vdd}",
        "VREG VREG 0 {vreg}",
        # comparator clock at CKDIV rate, high first so that the comparators start in reset
        f"VCK CKS 0 pulse({{vdd}} 0 {1e-9 - PERIOD / 2:.4e} {EDGE} {EDGE} {UPDATE / 2 - EDGE:.4e} {UPDATE:.4e})",
        f"VTM TM 0 pwl(0 {{vdd}} {TMODE_RELEASE:.4e} {{vdd}} {TMODE_RELEASE + EDGE:.4e} 0)"]
    vectors = []
    for k, offset in enumerate(OFFSETS_PS):
        lines += channel(f"W{k}", offset, "0", vreg)
        vectors += [f"W{k}L", f"W{k}R", f"W{k}FP", f"W{k}FN", f"W{k}Q"]
    lines += channel("T", TMODE_OFFSET_PS, "TM", vreg)
    vectors += ["TFP", "TFN", "TQ"]
    # The direct operating-point attempt can hit a singular matrix on idle devices of the OSDI
    # model, so gmin stepping starts at once.
    lines += [".options method=trap noopiter",
              ".control",
              f"tran 2p {STOP:.4e} 0 2p",
              "wrdata detector.txt " + " ".join(f"v({v})" for v in vectors),
              "echo habqdll_done",
              ".endc",
              ".end"]
    return "\n".join(lines), vectors


def mismatched(cell, name, seed, instance, source=None, sigma=SIGMA, stream=None):
    """Copy of a subcircuit renamed name, every device with its own threshold draw.

    The draw of each device is SIGMA * sqrt(2 / nfin) times a standard normal from a generator
    seeded by (seed, instance), so a seed gives the same circuit in every deck and every corner.
    A stream (random.Random) given instead is drawn from in device order and left where it ends.
    """
    text = source if source is not None else (ngspice.ROOT / "spice" / f"{cell}.sp").read_text()
    if stream is None:
        rng = np.random.default_rng([seed, instance])
        normal = rng.standard_normal
    else:
        normal = lambda: stream.gauss(0.0, 1.0)  # noqa: E731
    out, inside = [], False
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt" and words[1].lower() == cell.lower():
            inside = True
            out.append(" ".join([words[0], name] + words[2:]))
            continue
        if not inside:
            continue
        if words and words[0].lower() == ".ends":
            out.append(line)
            break
        if words and words[0][0] in "Nn":
            fins = [w for w in words if w.lower().startswith("nfin=")]
            if len(fins) != 1:
                raise MeasureError(f"{cell}: device {words[0]} has no nfin")
            nfin = float(fins[0].split("=")[1])
            line = f"{line} delvtrand={sigma * np.sqrt(2 / nfin) * normal():.6f}"
        out.append(line)
    if not inside or not out[-1].lower().startswith(".ends"):
        raise MeasureError(f"no complete subcircuit {cell}")
    return "\n".join(out)


def clock_source(name, node, shape, sign):
    """A clock source that starts at VREG/2 and joins its waveform within START_RAMP.

    The operating point then holds every tap at mid-rail, where the mixer's output is balanced.
    A tap resting at a rail would put the whole of VREG across the filter until the first edges.
    """
    return [f"{name} {node} {name}M {shape}",
            f"{name}M {name}M 0 pwl(0 {{{'' if sign > 0 else '-'}vreg/2}} {START_RAMP:.3e} 0)"]


def select_lines(name, mode):
    """Sources holding the selector's controls for one mode."""
    high = MODES[mode]
    return [f"V{name}{select} {name}{select} 0 {'{vdd}' if select in high else 0}" for select in SELECTS]


def front_channel(name, mode, tmode, offset_ps, cells, start=0.1e-9, ic=None, supply="VREG", running=False):
    """Selector and mixer into the low-pass, with line-like drivers on L, LB, P2 and P6.

    P4 and P0 rest at the rails, because they only load the selector in these modes. Without a
    selector cell the mixer takes the taps of the mode directly. A running channel's clocks start on
    their waveforms, for a deck that starts from a whole running state.
    """
    rf = start + QUADRATURE + offset_ps * 1e-12
    selector, mixer = cells
    if running:
        # a period earlier, so that every clock is already on its waveform at time 0
        lines = [f"VL{name} S{name}L 0 {pulse(start - PERIOD)}", f"VLB{name} S{name}LB 0 {pulse(start - PERIOD, False)}",
                 f"VR{name} S{name}R 0 {pulse(rf - PERIOD)}", f"VRB{name} S{name}RB 0 {pulse(rf - PERIOD, False)}"]
    else:
        lines = (clock_source(f"VL{name}", f"S{name}L", pulse(start), 1)
                 + clock_source(f"VLB{name}", f"S{name}LB", pulse(start, False), -1)
                 + clock_source(f"VR{name}", f"S{name}R", pulse(rf), 1)
                 + clock_source(f"VRB{name}", f"S{name}RB", pulse(rf, False), -1))
    for signal in ("L", "LB", "R", "RB"):
        lines += driver(f"D{name}{signal}", f"{name}{signal}", f"S{name}{signal}")
    if selector:
        lines += select_lines(name, mode)
        controls = " ".join(f"{name}{select}" for select in SELECTS)
        lines.append(f"X{name}S {name}L {name}LB {name}R {name}RB 0 VREG {controls} "
                     f"{name}LO {name}LOB {name}RF {name}RFB VREG 0 {selector}")
        ports = f"{name}LO {name}LOB {name}RF {name}RFB"
    elif mode == "normal":
        ports = f"{name}L {name}LB {name}R {name}RB"
    elif mode == "swap":
        ports = f"{name}R {name}RB {name}L {name}LB"
    else:
        raise MeasureError(f"mode {mode} needs the selector")
    lines += [f"X{name}M {ports} {'VDD' if tmode else '0'} {name}MP {name}MN VREG 0 {mixer}",
              f"X{name}F {name}MP {name}MN {name}FP {name}FN 0 lpf"]
    if supply != "VREG":
        lines = [line.replace(" VREG", f" {supply}").replace("{vreg", f"{{{supply.lower()}").replace(
            "{-vreg", f"{{-{supply.lower()}") for line in lines]
    if ic is not None:
        common, diff = ic
        lines.append(f".ic v({name}FP)={common + diff / 2:.5f} v({name}FN)={common - diff / 2:.5f} "
                     f"v(X{name}F.MP)={common + diff / 2:.5f} v(X{name}F.MN)={common - diff / 2:.5f}")
    return lines


def front_deck(folder, vreg, channels, subcircuits, stop, data, extra=(), state_file=None, step=MISMATCH_STEP):
    lines = ["detector front end"] + ngspice.header(folder) + [
        f".param vreg={vreg:.5f}",
        "VDD VDD 0 {vdd}",
        "VREG VREG 0 {vreg}"] + list(subcircuits)
    vectors = []
    for name, parts in channels.items():
        lines += parts
        vectors += [f"{name}FP", f"{name}FN"]
    vectors += list(extra)
    # Several selector and mixer copies leave the operating point without a solution on idle
    # devices of the OSDI model. 10 Gohm from every node (50 pA at 0.5 V) gives it one.
    lines += [".options method=trap noopiter rshunt=1e10",
              ".control",
              f"tran {step:.3e} {stop:.4e} 0 {step:.3e}",
              f"wrdata {data} " + " ".join(f"v({v})" for v in vectors),
              *(["set filetype=binary", f"write {state_file}"] if state_file else []),
              "echo habqdll_done",
              ".endc",
              ".end"]
    return "\n".join(lines), vectors


def initial_solution(log):
    """Node voltages of the initial transient solution that ngspice lists in a run's log."""
    lines = log.splitlines()
    start = next((k for k, line in enumerate(lines) if line.strip() == "Initial Transient Solution"), None)
    if start is None:
        raise MeasureError("the log lists no initial transient solution")
    values, listed = {}, False
    for line in lines[start + 1:]:
        words = line.split()
        if words[:2] == ["Node", "Voltage"]:
            listed = True
            continue
        if not listed or (words and set(words[0]) == {"-"}):
            continue
        if len(words) != 2:
            break
        try:
            value = float(words[1])
        except ValueError:
            break
        # branch currents and the model's internal nodes
        if "#" not in words[0]:
            values[words[0].lower()] = value
    if not values:
        raise MeasureError("the initial transient solution lists no node")
    return values


def newton_start(log, owner, fallback):
    """initial_solution of the log at path log, or None with a note from owner on stderr that fallback
    (the runs that would have started from it) finds its own operating point."""
    try:
        return initial_solution(Path(log).read_text())
    except MeasureError as error:
        print(f"{owner}: {error}; {fallback} finds its own operating point", file=sys.stderr)
        return None


def with_nodesets(text, values):
    """The deck with a .nodeset for every node of values that it contains and neither holds by .ic
    nor sets itself.

    Newton then starts from that operating point, so the direct attempt is made again (no noopiter).
    A node inside an instance counts as contained when the deck names the instance.
    """
    lines = text.split("\n")
    held, names = set(), set()
    for line in lines:
        if line.lower().startswith((".ic", ".nodeset")):
            held.update(node.lower() for node in re.findall(r"v\(([^)]+)\)", line))
        elif line and line[0] not in ".*":
            names.update(word.lower() for word in line.split())
    pairs = [f"v({node})={value:.6e}" for node, value in values.items()
             if node not in held and node.split(".")[0] in names]
    index = next((k for k, line in enumerate(lines) if line.startswith(".options")), None)
    if index is None:
        raise MeasureError("the deck has no .options line")
    lines[index] = lines[index].replace(" noopiter", "")
    nodesets = [".nodeset " + " ".join(pairs[k:k + 8]) for k in range(0, len(pairs), 8)]
    return "\n".join(lines[:index] + nodesets + lines[index:])


def period_means(t, v, start, period, stop):
    """Mean of v over every whole period from start to stop, with the centre time of each."""
    count = int(np.floor((stop - start) / period + 1e-9))
    if count < 1:
        raise MeasureError("no whole period in the averaging window")
    edges = start + period * np.arange(count + 1)
    means = np.array([window_mean(t, v, a, b) for a, b in zip(edges[:-1], edges[1:])])
    return edges[:-1] + period / 2, means


def settled_level(times, means, taus):
    """Final value of a sum of decaying exponentials with known time constants, by least squares."""
    times = np.asarray(times, float)
    means = np.asarray(means, float)
    if times.size != means.size or times.size < len(taus) + 2:
        raise MeasureError(f"{times.size} period means for {len(taus) + 1} unknowns")
    basis = np.column_stack([np.ones_like(times)] + [np.exp(-(times - times[0]) / tau) for tau in taus])
    solution, *_ = np.linalg.lstsq(basis, means, rcond=None)
    return float(solution[0])


def front_text(folder, vreg, cells, channels, name, subcircuits, stop, states=None, delays=False, supplies=None,
               initial=None, keep_state=False):
    """Deck and vectors of front_levels."""
    states = states or {}
    supplies = supplies or {}
    parts = {key: front_channel(key, *spec, cells, start=START,
                                ic=None if initial else states.get(key, (vreg / 2, 0.0)),
                                supply=supplies.get(key, "VREG"), running=bool(initial))
             for key, spec in channels.items()}
    nodes = (("L", "R", "LO", "RF") if cells[0] else ("L", "R")) if delays else ()
    text, vectors = front_deck(folder, vreg, parts, subcircuits, stop, f"{name}.txt",
                               [f"{key}{node}" for key in channels for node in nodes],
                               f"{name}_state.raw" if keep_state else None)
    if initial:
        text = with_state(text, initial)
    return text, vectors


def driven_nodes(text):
    """Nodes that a voltage source of the deck holds, in lower case."""
    return {line.split()[1].lower() for line in text.split("\n")
            if line[:1] in "Vv" and len(line.split()) > 2}


def with_state(text, state):
    """The deck with a .ic for every node of state that it contains and no source holds.

    A node inside an instance counts as contained when the deck names the instance. Without .ic the
    deck would find its own operating point with the clocks at rest.
    """
    driven, names = driven_nodes(text), set()
    for line in text.split("\n"):
        if line and line[0] not in ".*":
            names.update(word.lower() for word in line.split())
    pairs = [f"v({node})={value:.6e}" for node, value in sorted(state.items())
             if node not in driven and node.split(".")[0] in names]
    if not pairs:
        raise MeasureError("the state holds no node of the deck")
    lines = text.split("\n")
    index = next((k for k, line in enumerate(lines) if line.startswith(".options")), None)
    if index is None:
        raise MeasureError("the deck has no .options line")
    held = [".ic " + " ".join(pairs[k:k + 8]) for k in range(0, len(pairs), 8)]
    return "\n".join(lines[:index] + held + lines[index:])


def front_levels(folder, vreg, cells, channels, name, subcircuits, stop, fit_start, states=None, delays=False,
                 supplies=None, nodesets=None, volts=None, initial=None, keep_state=False):
    """Settling records (period centres, differential means in mV) of every channel's filter output.

    states gives each channel's starting (common mode, difference) in V; by default the common mode
    is VREG/2. supplies names another supply net for some channels, volts gives each such net's
    voltage (the tap delays are read at half of it), and nodesets an operating point to start
    Newton from. initial is a whole running state (node voltages at a whole number of periods)
    from which the deck starts in place of states, and keep_state writes the deck's own last
    point to NAME_state.raw. Also returns the common mode of the last period, the L to P2 delay at the
    selector inputs when delays is set (in ps), and the CPU seconds.
    """
    text, vectors = front_text(folder, vreg, cells, channels, name, subcircuits, stop, states, delays, supplies,
                               initial, keep_state)
    if nodesets:
        text = with_nodesets(text, nodesets)
    cpu = comparator.run_deck(text, folder, name)
    wave = measure.read_wrdata(folder / f"{name}.txt", vectors)
    records, common, tap = {}, {}, {}
    for key in channels:
        t, positive = wave[f"{key}FP"]
        negative = wave[f"{key}FN"][1]
        times, values = period_means(t, positive - negative, START, PERIOD, stop)
        keep = times > fit_start
        records[key] = (times[keep], values[keep] * 1e3)
        common[key] = window_mean(t, 0.5 * (positive + negative), stop - PERIOD, stop)
        if delays:
            supply = (supplies or {}).get(key, "VREG")
            tap[key] = selector_delays(t, wave, key, (volts or {}).get(supply, vreg), channels[key][0])
    return records, common, tap, cpu


def path_offset(delays):
    """Half the difference of the two selector paths of L and those of P2, in ps.

    This is what the selector leaves in the mean of the normal and swapped nulls, so in the
    residual of the swap trim. Without a selector it is zero.
    """
    if "lo" not in delays["N"]:
        return 0.0
    return 0.5 * ((delays["N"]["lo"] + delays["S"]["rf"]) - (delays["N"]["rf"] + delays["S"]["lo"]))


def selector_delays(t, wave, key, vreg, mode):
    """L to P2 delay at the selector inputs and the delay of each selector path, in ps."""
    def delay(start, end):
        return measure.settled_delay(t, wave[start][1], wave[end][1], vreg / 2, count=4, period=PERIOD)[0] * 1e12

    lo, rf = ("L", "R") if mode == "normal" else ("R", "L")
    result = {"tap": delay(f"{key}L", f"{key}R")}
    if f"{key}LO" in wave:
        result["lo"] = delay(f"{key}{lo}", f"{key}LO")
        result["rf"] = delay(f"{key}{rf}", f"{key}RF")
    return result


def joint_time_constants(records, grid=np.arange(0.2e-9, 3.01e-9, 0.1e-9)):
    """Two time constants shared by every record, each record with its own final value."""
    best = None
    for k, first in enumerate(grid):
        for second in grid[k + 1:]:
            total = 0.0
            for times, means in records:
                basis = np.column_stack([np.ones_like(times), np.exp(-(times - times[0]) / first),
                                         np.exp(-(times - times[0]) / second)])
                solution, *_ = np.linalg.lstsq(basis, means, rcond=None)
                total += float(np.sum((basis @ solution - means) ** 2))
            if best is None or total < best[0]:
                best = (total, first, second)
    if best is None:
        raise MeasureError("no records to fit")
    return best[1], best[2]


def comparator_text(folder, common, probes, inputs, subcircuits, name):
    """Search deck of every probe (cell, code) at its DC input difference in V, and its vectors."""
    parts = list(subcircuits)
    for key, (cell, code) in probes.items():
        parts += comparator.comparator(f"C{key}", code, common + inputs[key] / 2, common - inputs[key] / 2, cell)
    # Under gmin stepping a .nodeset of the output latch is lost, and the operating point left Q and QB
    # at mid-rail. Resolving took until about 0.3 ns and moved a threshold by 0.1 mV when the clock
    # fell sooner. .ic holds the reset state instead, so the clock can fall at once, and gmin
    # stepping takes a third of the iterations.
    parts = [line.replace(".nodeset", ".ic") if line.startswith(".nodeset v(C") else line for line in parts]
    vectors = [f"C{key}Q" for key in probes]
    text = comparator.deck(folder, parts, SEARCH_READ, vectors, f"{name}.txt", fall=SEARCH_FALL)
    return text.replace(".options method=trap noopiter", ".options method=trap noopiter rshunt=1e10"), vectors


def comparator_decisions(folder, vdd, common, probes, inputs, subcircuits, name):
    """Decision of every probe (cell, code) with its DC input difference in V, and the CPU.

    A deck that still stops after its retries is split in two, since at ff, -40 C the stop comes
    from the latch decisions that share its time steps.
    """
    started = os.times()
    keys = list(probes)
    text, vectors = comparator_text(folder, common, probes, inputs, subcircuits, name)
    try:
        comparator.run_deck(text, folder, name, comparator.RETRY_STEPS[:3])
        wave = measure.read_wrdata(folder / f"{name}.txt", vectors)
        result = {key: int(measure.logic_levels(wave[f"C{key}Q"][1][-1:], vdd)[0]) for key in keys}
    except ngspice.SimulationError as error:
        if "too small" not in str(error).lower() or len(keys) == 1:
            raise
        half = len(keys) // 2
        first = {key: probes[key] for key in keys[:half]}
        second = {key: probes[key] for key in keys[half:]}
        result = (comparator_decisions(folder, vdd, common, first, inputs, subcircuits, f"{name}a")[0]
                  | comparator_decisions(folder, vdd, common, second, inputs, subcircuits, f"{name}b")[0])
    ended = os.times()
    return result, (ended.children_user - started.children_user) + (ended.children_system - started.children_system)


def unique_probes(probes, inputs):
    """One probe for every cell and code at the same input, and the probe that stands for each key."""
    first = {}
    for key in probes:
        first.setdefault((probes[key], inputs[key]), key)
    return {key: probes[key] for key in first.values()}, {key: first[(probes[key], inputs[key])] for key in probes}


def shared_decisions(folder, vdd, common, probes, inputs, subcircuits, name):
    """comparator_decisions with one comparator for every probe of the same cell and code at the same input."""
    unique, stand_in = unique_probes(probes, inputs)
    decided, cpu = comparator_decisions(folder, vdd, common, unique, inputs, subcircuits, name)
    return {key: decided[stand_in[key]] for key in probes}, cpu


def grid_input(index):
    """Input difference in V at a point of the search grid, from -SEARCH_SPAN at 0."""
    return -SEARCH_SPAN + index * 2 * SEARCH_SPAN / SEARCH_CELLS


def search_points(brackets):
    """Next input of every probe still searching: the middle of its bracket, or an end to confirm."""
    points = {}
    for key, (low, high, low_known, high_known) in brackets.items():
        if high - low > 1:
            points[key] = (low + high) // 2
        elif not low_known:
            points[key] = low
        elif not high_known:
            points[key] = high
    return points


def search_update(bracket, index, decision):
    """Bracket [low, high, low confirmed, high confirmed] after a decision at grid point index.

    Q = 1 above the threshold. A failed check of an end moves the bracket beyond it, to the end
    of the span.
    """
    low, high, low_known, high_known = bracket
    if decision not in (0, 1):
        raise MeasureError(f"decision {decision} is not 0 or 1")
    if high - low > 1:
        return [low, index, low_known, True] if decision else [index, high, True, high_known]
    if index == low:
        return [low, high, True, high_known] if decision == 0 else [0, low, True, True]
    if index == high:
        return [low, high, low_known, True] if decision == 1 else [high, SEARCH_CELLS, True, True]
    raise MeasureError(f"grid point {index} is neither the middle nor an end of [{low}, {high}]")


def comparator_thresholds(folder, vdd, common, probes, subcircuits, name="search", guesses=None):
    """Input difference in mV at which each probe's Q turns to 1, by bisection on a grid.

    probes maps a key to (cell, code). The grid has SEARCH_CELLS cells over +-SEARCH_SPAN, and a
    threshold within a cell of its ends lies outside it and fails. A probe with a guess (mV) starts
    from GUESS_CELLS cells either side of it, and an end of that bracket that no decision has
    confirmed is checked at the end, so the result is the cell that a search over the whole span
    finds. Every probe still searching sits in one deck a step.
    """
    guesses = guesses or {}
    brackets = {}
    for key in probes:
        if key in guesses:
            cell = int(np.floor((guesses[key] * 1e-3 + SEARCH_SPAN) / (2 * SEARCH_SPAN) * SEARCH_CELLS))
            low, high = max(cell - GUESS_CELLS, 0), min(cell + GUESS_CELLS, SEARCH_CELLS)
            brackets[key] = [low, high, low == 0, high == SEARCH_CELLS]
        else:
            brackets[key] = [0, SEARCH_CELLS, True, True]
    cpu = 0.0
    while True:
        points = search_points(brackets)
        if not points:
            break
        inputs = {key: grid_input(index) for key, index in points.items()}
        active = {key: probes[key] for key in points}
        decisions, seconds = shared_decisions(folder, vdd, common, active, inputs, subcircuits, name)
        cpu += seconds
        for key, index in points.items():
            brackets[key] = search_update(brackets[key], index, decisions[key])
    result = {}
    for key, (low, high, _, _) in brackets.items():
        if low <= 1 or high >= SEARCH_CELLS - 1:
            raise MeasureError(f"comparator {key}: threshold outside +-{SEARCH_SPAN * 1e3:.0f} mV")
        result[key] = 0.5 * (grid_input(low) + grid_input(high)) * 1e3
    return result, cpu


def bit_probes(cell):
    """Codes whose thresholds give the seven bit weights, all within half the trim range."""
    probes = {f"W{k}": (cell, calibration.CENTRE + 2 ** k) for k in range(6)}
    probes["W"] = (cell, calibration.CENTRE)
    # bit 6 from codes 32 and 96, which differ in it alone
    probes["W6L"] = (cell, 32)
    probes["W6H"] = (cell, 96)
    return probes


def bit_weights(values):
    centre = values["W"]
    return centre, [centre - values[f"W{k}"] for k in range(6)] + [values["W6L"] - values["W6H"]]


def seed_cells(seed, sources=None):
    """Subcircuit texts and names of one seed's selector, mixer and comparator.

    A seed of STREAM_SEEDS or above draws every device of the three cells, in file order, from one
    random.Random(seed), a law of its own beside the per-instance generator of the lower seeds.
    """
    sources = sources or {}
    stream = random.Random(seed) if seed >= STREAM_SEEDS else None
    texts, names = [], {}
    for index, cell in enumerate(("dsel", "mixer", "sacomp")):
        name = f"{cell}_s{seed}"
        if cell in sources and sources[cell] is None:
            names[cell] = None
            continue
        texts.append(mismatched(cell, name, seed, index, sources.get(cell), stream=stream))
        names[cell] = name
    return texts, names


def detector_levels(records, taus):
    return {key: settled_level(times, means, taus) for key, (times, means) in records.items()}


def mismatch_run(folder, vreg, line_gain, seeds=SEEDS, sources=None, check=True, trim_vreg=None):
    """Detector mismatch run with the calibration of every seed.

    Each seed draws its own selector, mixer and comparator (the low-pass has no transistors). The
    filter outputs of normal, swapped and both test-mode configurations, and of both path channels
    (line_gain is the line's gain at vreg in ps per mV), come from short runs, whose settling is
    fitted with time constants shared by all of them. The comparator's threshold at code 64 is
    found per seed and its bit weights on the nominal cell. The first seed that calibrates is then
    run at its computed trim with its comparator, 0.2 ps either side of the predicted null.
    With trim_vreg, the test-mode configurations run at that line supply, where the sequencer
    takes the offset trim, and the rest at vreg. Returns the nominal calibration, a row per seed
    and the CPU seconds.
    """
    return seed_stage(nominal_stage(folder, vreg, sources, trim_vreg, line_gain), seeds, check)


def running_state(path, stop):
    """Node voltages of a run's last point, which must lie at stop."""
    vectors = rawfile.read(path)
    if "time" not in vectors or abs(vectors["time"][-1] - stop) > 1e-15:
        raise MeasureError(f"{Path(path).name}: the run does not end at {stop * 1e9:.4f} ns")
    return rawfile.node_state(vectors)


def path_supply(vreg, line_gain):
    """Line supply of the path channels, from the line's gain in ps per mV at vreg."""
    if not line_gain > 0:
        raise MeasureError(f"line gain {line_gain} ps/mV: the tap must move early as VREG rises")
    return vreg - PATH_PS / line_gain * 1e-3


def path_slopes(levels, tap):
    """Slope of each mode in mV/ps along the loop's path, from its channel at quadrature and its path channel."""
    slopes = {}
    for mode, key in (("normal", "N"), ("swap", "S")):
        step = tap[key + "P"]["tap"] - tap[key]["tap"]
        if not step > 0.5 * PATH_PS:
            raise MeasureError(f"{mode} path channel moved the tap by {step:.3f} ps, not about {PATH_PS} ps")
        slopes[mode] = (levels[key + "P"] - levels[key]) / step
    return slopes


def nominal_stage(folder, vreg, sources=None, trim_vreg=None, line_gain=None):
    """The nominal detector's calibration (its trims in state["nominal"]) and all that the seeds
    take from it, as one picklable state. line_gain is the line's gain at vreg in ps per mV."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    init = folder / ".spiceinit"
    if not init.exists():
        init.write_text(f"set num_threads=1\nset ngbehavior=hsa\nosdi {ngspice.OSDI}\n")
    vdd = ngspice.corner()["vdd"]
    sources = sources or {}
    cpu = 0.0

    # nominal detector: slopes, tap delays, settled states and trims
    subcircuits, renamed = [], {}
    for index, cell in enumerate(("dsel", "mixer", "sacomp")):
        if sources.get(cell):
            renamed[cell] = f"{cell}_n"
            subcircuits.append(mismatched(cell, renamed[cell], 0, index, sources[cell], sigma=0.0))
    volts = {"VREGP": path_supply(vreg, line_gain)}
    supply_lines = [f".param vregp={volts['VREGP']:.5f}", "VREGP VREGP 0 {vregp}"]
    supplies = {key: "VREGP" for key in PATH_CHANNELS}
    if trim_vreg is not None:
        volts["VREGT"] = trim_vreg
        supply_lines += [f".param vregt={trim_vreg:.5f}", "VREGT VREGT 0 {vregt}"]
        supplies |= {"TN": "VREGT", "TS": "VREGT"}
    selector = None if "dsel" in sources and sources["dsel"] is None else renamed.get("dsel", "dsel")
    cells = (selector, renamed.get("mixer", "mixer"))
    records, common, tap, seconds = front_levels(folder, vreg, cells, CHANNELS | PATH_CHANNELS, "nominal",
                                                 subcircuits + supply_lines, NOMINAL_STOP, NOMINAL_FIT_START, delays=True,
                                                 supplies=supplies, volts=volts, keep_state=True)
    cpu += seconds
    running = running_state(folder / "nominal_state.raw", NOMINAL_STOP)
    nominal_taus = joint_time_constants(list(records.values()))
    nominal = detector_levels(records, nominal_taus)
    slope = path_slopes(nominal, tap)

    # the nominal comparator's threshold at code 64 and its bit weights
    comparator_cell = renamed.get("sacomp", "sacomp")
    values, seconds = comparator_thresholds(folder, vdd, common["N"], bit_probes(comparator_cell), subcircuits)
    cpu += seconds
    centre, weights = bit_weights(values)
    state = {"folder": str(folder), "vreg": vreg, "line_gain": line_gain, "running": running, "sources": sources, "supply_lines": supply_lines,
             "supplies": supplies, "volts": volts, "subcircuits": subcircuits, "records": records, "common": common, "tap": tap,
             "nominal_taus": nominal_taus, "levels": nominal, "slope": slope, "centre": centre,
             "weights": weights, "comparator": comparator_cell, "path": path_offset(tap)}
    row = calibrated_row(state, nominal, calibration.thresholds(centre, weights), state["path"], tap, slope)
    if row["range_end"]:
        raise CalibrationError("the nominal detector's offset or swap search ends at a range end")
    final, seconds = final_thresholds(state, {0: row}, {0: comparator_cell}, subcircuits, "final_nominal")
    cpu += seconds
    state["nominal"] = final[0]
    state["cpu"] = cpu
    return state


def calibrated_row(state, level, table, path, tap, slope):
    """Calibration of one detector from its settled levels, tap delays and path slopes, and its
    comparator's threshold table."""
    quadrature = QUADRATURE * 1e12
    normal = (level["N"] + slope["normal"] * (quadrature - tap["N"]["tap"]), slope["normal"])
    swapped = (level["S"] + slope["swap"] * (quadrature - tap["S"]["tap"]), slope["swap"])
    row = calibration.calibrate(normal, swapped, (level["TN"], level["TS"]), table, quadrature)
    row.update(normal=normal, front_null_ps=-normal[0] / normal[1], swapped_null_ps=-swapped[0] / swapped[1],
               selector_ps=path - state["path"], tmode_mv=(level["TN"], level["TS"]), levels=level, table=table,
               slopes=dict(slope))
    return row


def final_thresholds(state, rows, cells, subcircuits, name):
    """Each row with its comparator's threshold at its final code measured rather than summed from the
    bit weights, and its residual at that threshold; rows and cells are keyed alike."""
    vdd = ngspice.corner()["vdd"]
    trimmed = {key: row for key, row in rows.items() if not row["range_end"]}
    probes = {f"F{key}": (cells[key], row["trim_code"]) for key, row in trimmed.items()}
    guesses = {f"F{key}": row["table"][row["trim_code"]] for key, row in trimmed.items()}
    values, cpu = comparator_thresholds(Path(state["folder"]), vdd, state["common"]["N"], probes, subcircuits, name,
                                        guesses)
    quadrature = QUADRATURE * 1e12
    for key, row in trimmed.items():
        threshold = values[f"F{key}"]
        row["summed_threshold_mv"] = row["table"][row["trim_code"]]
        row["table"] = row["table"].copy()
        row["table"][row["trim_code"]] = threshold
        settled = calibration.lock_delay(*row["normal"], threshold, quadrature)
        row["residual_ps"] = settled - quadrature
    return rows, cpu


def seed_stage(state, seeds=SEEDS, check=True):
    """The seeds of a mismatch run, each calibrated with its own path slopes and the nominal
    comparator's bit weights, and the result of mismatch_run."""
    folder, vreg = Path(state["folder"]), state["vreg"]
    vdd = ngspice.corner()["vdd"]
    sources = state["sources"]
    common, tap = state["common"], state["tap"]
    cpu = state["cpu"]

    # seeds start from the nominal state, so that mostly their own deviation settles
    channels = CHANNELS | PATH_CHANNELS
    rows, paths, taps, cells = {}, {}, {}, {seed: seed_cells(seed, sources) for seed in seeds}
    for seed in seeds:
        texts, names = cells[seed]
        rows[seed], _, taps[seed], seconds = front_levels(folder, vreg, (names["dsel"], names["mixer"]), channels,
                                                          f"seed{seed}", texts + state["supply_lines"],
                                                          SEED_STOP, FIT_START, delays=True,
                                                          supplies=state["supplies"], volts=state["volts"],
                                                          initial=state["running"])
        paths[seed] = path_offset(taps[seed])
        cpu += seconds
    taus = joint_time_constants([record for row in rows.values() for record in row.values()]) if rows else None
    levels = {seed: detector_levels(row, taus) for seed, row in rows.items()}

    # each seed's comparator at code 64, with the nominal bit weights
    names_by_seed, texts, probes = {}, [], {}
    for seed in seeds:
        seed_texts, names = cells[seed]
        texts.append(seed_texts[-1])
        names_by_seed[seed] = names["sacomp"]
        probes[f"S{seed}"] = (names["sacomp"], calibration.CENTRE)
    results = {}
    if seeds:
        # the comparator sees the filter's common mode of normal mode
        values, seconds = comparator_thresholds(folder, vdd, common["N"], probes, texts, "search_seeds")
        cpu += seconds
        for seed in seeds:
            table = calibration.thresholds(values[f"S{seed}"], state["weights"])
            results[seed] = calibrated_row(state, levels[seed], table, paths[seed], taps[seed],
                                           path_slopes(levels[seed], taps[seed]))
        results, seconds = final_thresholds(state, results, names_by_seed, texts, "final")
        cpu += seconds

    agreement = None
    if check and seeds:
        calibrated = [seed for seed in seeds if not results[seed]["range_end"]]
        agreement = 0
        if calibrated:
            agreement, seconds = check_seed(folder, state, calibrated[0], results[calibrated[0]], taps[calibrated[0]])
            cpu += seconds
    return {"nominal": state["nominal"], "seeds": {seed: results[seed] for seed in seeds},
            "taus": taus or state["nominal_taus"], "slopes": state["slope"], "weights": state["weights"], "tap": tap,
            "check": agreement, "cpu": cpu}


SEED_STAGE = ("import pickle, sys\n"
              "from benches import detector\n"
              "state = pickle.loads(open(sys.argv[1], 'rb').read())\n"
              "result = detector.seed_stage(state, tuple(int(seed) for seed in sys.argv[3:]), True)\n"
              "open(sys.argv[2], 'wb').write(pickle.dumps(result))\n")


def start_seeds(state, seeds=SEEDS, minutes=60):
    """seed_stage beside another simulation; the state goes to the process and its result comes back
    as a pickle in the state's folder (seed_result)."""
    folder = Path(state["folder"])
    source, output = folder / "nominal_stage.pickle", folder / "seed_stage.pickle"
    source.write_bytes(pickle.dumps(state))
    return ngspice.Beside(SEED_STAGE, [source, output, *seeds], folder / "seed_stage.log", output, minutes)


def seed_result(path):
    try:
        result = pickle.loads(Path(path).read_bytes())
    except pickle.UnpicklingError as error:
        raise ValueError(f"garbled ({error})") from None
    if not isinstance(result, dict) or not {"nominal", "seeds", "check", "cpu"} <= set(result):
        raise ValueError("the seeds' result lacks the nominal calibration, the seeds or the check")
    return result


def check_seed(folder, state, seed, row, taps):
    """Run one seed at its computed trim with its comparator, 0.2 ps either side of the null, each side
    on the line supply at which the loop puts the tap there.

    Returns 1 when the comparator reads early on the early side and late on the late side.
    """
    vdd = ngspice.corner()["vdd"]
    vreg, common = state["vreg"], state["common"]["N"]
    texts, names = seed_cells(seed, state["sources"])
    trims = " ".join("VDD" if bit else "0" for bit in calibration.code_bits(row["trim_code"]))
    null = QUADRATURE * 1e12 + row["residual_ps"]
    level = row["table"][row["trim_code"]] * 1e-3
    channels = {}
    for key, side in (("E", -AGREEMENT_PS), ("A", AGREEMENT_PS)):
        supply = f"VREG{key}"
        error = row["residual_ps"] + side
        texts += [f".param {supply.lower()}={vreg - error / state['line_gain'] * 1e-3:.5f}",
                  f"{supply} {supply} 0 {{{supply.lower()}}}"]
        parts = front_channel(key, "normal", False, null + side - taps["N"]["tap"], (names["dsel"], names["mixer"]),
                              start=START, ic=(common, level), supply=supply)
        parts += comparator.clock_driver(f"K{key}", f"{key}CLK", "CKS")
        parts += [f"X{key}C {key}FP {key}FN {key}CLK {trims} {key}Q {key}QB VDD 0 {names['sacomp']}",
                  f"N{key}L1 {key}LQ {key}Q 0 0 nmos_rvt nfin=2",
                  f"N{key}L2 {key}LQ {key}Q VDD VDD pmos_rvt nfin=2",
                  f"N{key}L3 {key}LQB {key}QB 0 0 nmos_rvt nfin=2",
                  f"N{key}L4 {key}LQB {key}QB VDD VDD pmos_rvt nfin=2",
                  f"C{key}LQ {key}LQ 0 {{cwire}}",
                  f"C{key}LQB {key}LQB 0 {{cwire}}",
                  f".nodeset v({key}Q)=0 v({key}QB)={{vdd}}"]
        channels[key] = parts
    texts.append(f"VCK CKS 0 pwl(0 {{vdd}} {CHECK_STOP:.4e} {{vdd}} {CHECK_STOP + EDGE:.4e} 0)")
    text, vectors = front_deck(folder, vreg, channels, texts, CHECK_STOP + CHECK_READ, "check.txt",
                               ["EQ", "AQ"])
    cpu = comparator.run_deck(text, folder, "check")
    wave = measure.read_wrdata(folder / "check.txt", vectors)
    early = int(measure.logic_levels(wave["EQ"][1][-1:], vdd)[0])
    late = int(measure.logic_levels(wave["AQ"][1][-1:], vdd)[0])
    print(f"detector: seed {seed} at trim {row['trim_code']}: {early} at {null - AGREEMENT_PS:.2f} ps, "
          f"{late} at {null + AGREEMENT_PS:.2f} ps", file=sys.stderr)
    return int(early == 1 and late == 0), cpu


def draw_sets(seeds):
    """Seeds split into the first set (the per-instance generator) and the second (one stream each)."""
    return {"first": [seed for seed in seeds if seed < STREAM_SEEDS],
            "second": [seed for seed in seeds if seed >= STREAM_SEEDS]}


def report(result, prefix="detector"):
    """Print the mismatch figures of a mismatch_run result, each set of draws on its own, and return
    each set's calibrated residual figure, or None for a set in which a search ended at a range end."""
    rows = result["seeds"]
    for seed, row in rows.items():
        ending = " (range end: ERROR)" if row["range_end"] else ""
        print(f"{prefix}: seed {seed} null {row['front_null_ps']:+.3f} swapped {row['swapped_null_ps']:+.3f} "
              f"slopes {row['slopes']['normal']:.3f}/{row['slopes']['swap']:.3f} mV/ps "
              f"tmode {row['tmode_mv'][0]:+.3f}/{row['tmode_mv'][1]:+.3f} mV untrimmed {row['untrimmed_ps']:+.3f} "
              f"offset trim {row['offset_code']} ({row['offset_trimmed_ps']:+.3f}) swap flip {row['swap_code']} "
              f"trim {row['trim_code']} residual {row['residual_ps']:+.3f} selector {row['selector_ps']:+.3f} ps"
              f"{ending}", file=sys.stderr)

    figures = {}
    for name, seeds in draw_sets(rows).items():
        if not seeds:
            continue
        chosen = [rows[seed] for seed in seeds]
        suffix = "" if name == "first" else "_second"

        def column(key):
            return [row[key] for row in chosen]

        ends = sum(row["range_end"] for row in chosen)
        print(f"detector_range_ends{suffix} = {ends}")
        print(f"static_error_untrimmed{suffix}_ps = {calibration.figure(column('untrimmed_ps')):.3f}")
        print(f"detector_front_null{suffix}_ps = {calibration.figure(column('front_null_ps')):.3f}")
        print(f"detector_offset_trimmed{suffix}_ps = {calibration.figure(column('offset_trimmed_ps')):.3f}")
        swap_mean = [0.5 * (row["front_null_ps"] + row["swapped_null_ps"]) for row in chosen]
        print(f"detector_swap_mean{suffix}_ps = {calibration.figure(swap_mean):.3f}")
        print(f"detector_selector_path{suffix}_ps = {calibration.figure(column('selector_ps')):.3f}")
        figures[name] = None
        if ends:
            print(f"{prefix}: {ends} of {len(seeds)} draws of the {name} set end a search at a range end, so that "
                  f"set's calibrated residual is not printed", file=sys.stderr)
            continue
        residual = column("residual_ps")
        figures[name] = calibration.figure(residual)
        print(f"detector_residual{suffix}_ps = {figures[name]:.3f}")
        print(f"detector_residual_mean{suffix}_ps = {np.mean(residual):.3f}")
        print(f"detector_residual_sigma{suffix}_ps = {np.std(residual, ddof=1):.3f}")
    if result["check"] is not None:
        print(f"detector_calibration_check = {result['check']}")
    print(f"detector_mismatch_cpu_s = {result['cpu']:.1f}")
    return figures


def committed_line_gain(vreg):
    """The line's gain in ps per mV at vreg in the band that locks 3.2 GHz, from the committed fit of
    this corner (for runs outside the loop bench, which fits its own)."""
    params = model.load_corner(ngspice.corner()["name"])
    band = params.search_band(1 / PERIOD)
    if band is None:
        raise MeasureError("the committed fit has no band for 3.2 GHz")
    return -params.tap_s_per_v(band, vreg, 1 / PERIOD) * 1e9


def main_mismatch(seeds, vreg=None, trim_vreg=None):
    """Mismatch run at a line supply (default a fixed fraction of VDD), with the offset trim taken at
    trim_vreg when given."""
    point = ngspice.corner()
    vreg = vreg or VREG_FRACTION[point["name"]] * point["vdd"]
    name = "detector_mismatch" + (f"_{vreg * 1e3:.0f}" if trim_vreg is None else f"_{vreg * 1e3:.0f}_{trim_vreg * 1e3:.0f}")
    folder = ngspice.workdir(name)
    gain = committed_line_gain(vreg)
    print(f"detector: line supply {vreg:.4f} V, offset trim at {trim_vreg or vreg:.4f} V, line gain "
          f"{gain:.4f} ps/mV", file=sys.stderr)
    result = mismatch_run(folder, vreg, gain, seeds=seeds, trim_vreg=trim_vreg)
    nominal = result["nominal"]
    print(f"detector: nominal trims offset {nominal['offset_code']} swap flip {nominal['swap_code']} "
          f"final {nominal['trim_code']}, residual {nominal['residual_ps']:+.3f} ps, path slopes "
          f"{nominal['slopes']['normal']:.3f} and {nominal['slopes']['swap']:.3f} mV/ps, time constants "
          f"{result['taus'][0] * 1e9:.2f} and {result['taus'][1] * 1e9:.2f} ns", file=sys.stderr)
    figures = report(result)
    return 0 if result["check"] == 1 and all(value is not None for value in figures.values()) else 1


def main():
    point = ngspice.corner()
    vdd = point["vdd"]
    vreg = VREG_FRACTION[point["name"]] * vdd
    folder = ngspice.workdir("detector")
    text, vectors = build(folder, vreg)
    _, cpu = ngspice.run(text, folder, "detector", minutes=40)
    wave = measure.read_wrdata(folder / "detector.txt", vectors)

    window = (STOP - UPDATE, STOP)
    delays, outputs, decisions = [], [], []
    for k, _ in enumerate(OFFSETS_PS):
        t, l_node = wave[f"W{k}L"]
        delay, _ = measure.settled_delay(t, l_node, wave[f"W{k}R"][1], vreg / 2, count=8, period=PERIOD)
        diff = wave[f"W{k}FP"][1] - wave[f"W{k}FN"][1]
        delays.append(delay)
        outputs.append(window_mean(t, diff, *window))
        decisions.append(wave[f"W{k}Q"][1][-1] > vdd / 2)
    listing = ", ".join(f"{d * 1e12:.2f} ps: {o * 1e3:.2f} mV" for d, o in zip(delays, outputs))
    print(f"detector: {listing}", file=sys.stderr)

    slope, null = null_fit(np.array(delays) * 1e12, np.array(outputs) * 1e3, FIT_SPAN_PS)
    gain = -slope
    print(f"detector_gain_mv_per_ps = {gain:.3f}")
    print(f"detector_null_error_ps = {null - QUADRATURE * 1e12:.3f}")

    centre = OFFSETS_PS.index(0)
    t = wave[f"W{centre}FP"][0]
    diff = wave[f"W{centre}FP"][1] - wave[f"W{centre}FN"][1]
    ripple = window_peak(t, diff, *window, outputs[centre]) * 1e3
    print(f"lpf_ripple_mv = {ripple:.3f}")
    print(f"lpf_ripple_ps = {ripple / abs(gain):.3f}")

    t, tp = wave["TFP"]
    tdiff = tp - wave["TFN"][1]
    offset = window_mean(t, tdiff, TMODE_RELEASE - UPDATE, TMODE_RELEASE) * 1e3
    print(f"detector_tmode_offset_mv = {offset:.3f}")
    print(f"detector_tmode_offset_ps = {offset / abs(gain):.3f}")
    final = window_mean(t, tdiff, STOP - UPDATE / 2, STOP)
    settle = settle_time(t, tdiff, TMODE_RELEASE, final, SETTLE_TOLERANCE, PERIOD)
    print(f"lpf_settle_ns = {settle * 1e9:.3f}")

    expected = [o > 0 for o in outputs]
    sure = [abs(d - QUADRATURE) >= 2.5e-12 for d in delays]
    sign_ok = all(q == e for q, e, s in zip(decisions, expected, sure) if s)
    print(f"detector_sign_ok = {int(sign_ok)}")
    print(f"detector: cpu {cpu:.1f} s", file=sys.stderr)
    return 0 if sign_ok and gain > 0 else 1


if __name__ == "__main__":
    try:
        if sys.argv[1:2] == ["mismatch"]:
            # mismatch COUNT [VREG [TRIM_VREG]]: seeds 1 to COUNT; mismatch second: the second set
            if sys.argv[2:3] == ["second"]:
                chosen = SECOND_SEEDS
            else:
                chosen = tuple(range(1, (int(sys.argv[2]) if len(sys.argv) > 2 else len(SEEDS)) + 1))
            supplies = [float(value) for value in sys.argv[3:5]]
            sys.exit(main_mismatch(chosen, *supplies))
        sys.exit(main())
    except (MeasureError, CalibrationError, ngspice.SimulationError) as error:
        print(f"detector: {error}", file=sys.stderr)
        sys.exit(1)
