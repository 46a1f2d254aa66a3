#!/usr/bin/env python3
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from habqdll import measure, ngspice  # noqa: E402
from habqdll.measure import MeasureError, logic_levels  # noqa: E402

PERIOD = 5e-9
EDGE = 25e-12
COMMON_MODE = 0.25
SEARCH_SPAN = 0.14
SEARCH_STEPS = 14
TRIM_CODES = (0, 31, 32, 63, 64, 65, 95, 96, 127)
CENTRE = 64
# code pairs whose step crosses a carry into bit 5 or bit 6
CARRIES = ((31, 32), (63, 64), (95, 96))
UPDATES = 10
RETRY_STEPS = (1.0, 0.78, 0.87, 0.68, 1.08, 0.59)


def spice_number(word):
    """Value of a SPICE number with an optional scale suffix (f, p, n, u, m)."""
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    word = word.lower()
    if word and word[-1] in scale:
        return float(word[:-1]) * scale[word[-1]]
    return float(word)


def run_deck(text, folder, name, steps=RETRY_STEPS, minutes=30, bench="comparator", notes=None):
    """Run a deck; when it stops with "timestep too small", run it again with another step.

    At ff, -40 C, decks with comparators stop now and then with "timestep too small" at a latch
    decision, at a time that moves with the step, so a different step gets through. Returns the
    CPU seconds of every attempt. The rerun notices go to stderr, or to the list notes if given.
    """
    started = os.times()
    lines = text.split("\n")
    index = next(k for k, line in enumerate(lines) if line.startswith("tran "))
    words = lines[index].split()
    for attempt, factor in enumerate(steps):
        if attempt:
            step = f"{spice_number(words[1]) * factor:.3e}"
            lines[index] = " ".join([words[0], step, words[2], words[3], step] + words[5:])
            notice = f"{bench}: {name} stopped with a time step too small, again at {step} s"
            if notes is None:
                print(notice, file=sys.stderr)
            else:
                notes.append(notice)
        try:
            ngspice.run("\n".join(lines), folder, name, minutes=minutes)
            break
        except ngspice.SimulationError as error:
            if "too small" not in str(error).lower() or attempt == len(steps) - 1:
                raise
    ended = os.times()
    return (ended.children_user - started.children_user) + (ended.children_system - started.children_system)


def trim_levels(code):
    """T0..T6 as 0 or 1, offset binary with code 64 neutral."""
    if not 0 <= code <= 127:
        raise ValueError(f"trim code {code} out of range")
    return [(code >> k) & 1 for k in range(7)]


def bisect_step(low, high, decision):
    """Narrow the bracket [low, high] of the switching input after a decision at its midpoint.

    Q = 1 above the threshold, so a 1 at the midpoint moves the upper end down.
    """
    if not low < high:
        raise MeasureError("empty search bracket")
    if decision not in (0, 1):
        raise MeasureError(f"decision {decision} is not 0 or 1")
    middle = 0.5 * (low + high)
    return (low, middle) if decision == 1 else (middle, high)


def held_decisions(t, q, clock, vdd, resolve_limit):
    """Decision of each update and the resolve time of each change.

    An update runs from one falling clock edge to the next. Q must settle within resolve_limit of
    the edge that starts it and then hold its level to the next falling edge, across the rising
    edge where the comparator resets.
    """
    t = np.asarray(t, float)
    q = np.asarray(q, float)
    starts = measure.crossings(t, clock, vdd / 2, "fall")
    if starts.size < 2:
        raise MeasureError("fewer than two falling clock edges")
    changes = measure.crossings(t, q, vdd / 2, "both")
    decisions, resolve = [], []
    for begin, end in zip(starts[:-1], starts[1:]):
        inside = changes[(changes > begin) & (changes <= end)]
        if inside.size > 1:
            raise MeasureError(f"Q changes {inside.size} times in the update at {begin * 1e9:.2f} ns")
        if inside.size == 1:
            if inside[0] - begin > resolve_limit:
                raise MeasureError(f"Q settles {(inside[0] - begin) * 1e12:.0f} ps after the clock edge")
            resolve.append(inside[0] - begin)
        window = (t > begin + resolve_limit) & (t <= end)
        bits = logic_levels(q[window], vdd)
        if np.any(bits != bits[0]):
            raise MeasureError(f"Q does not hold in the update at {begin * 1e9:.2f} ns")
        decisions.append(int(bits[0]))
    return np.array(decisions), np.array(resolve)


def clock_driver(name, out, source):
    return [f"R{name} {source} {name}A 50",
            f"N{name}1n {name}B {name}A 0 0 nmos_rvt nfin=2",
            f"N{name}1p {name}B {name}A VDD VDD pmos_rvt nfin=2",
            f"N{name}2n {out} {name}B 0 0 nmos_rvt nfin=4",
            f"N{name}2p {out} {name}B VDD VDD pmos_rvt nfin=4"]


def comparator(name, code, positive, negative, cell="sacomp"):
    """One sacomp fed through the low-pass from its own sources, with gate loads on Q and QB."""
    trims = " ".join("VDD" if bit else "0" for bit in trim_levels(code))
    return [f"V{name}P {name}SP 0 {positive}",
            f"V{name}N {name}SN 0 {negative}",
            f"X{name}F {name}SP {name}SN {name}INP {name}INN 0 lpf",
            *clock_driver(f"{name}K", f"{name}CLK", "CKS"),
            f"X{name} {name}INP {name}INN {name}CLK {trims} {name}Q {name}QB VDD 0 {cell}",
            f"N{name}L1 {name}LQ {name}Q 0 0 nmos_rvt nfin=2",
            f"N{name}L2 {name}LQ {name}Q VDD VDD pmos_rvt nfin=2",
            f"N{name}L3 {name}LB {name}QB 0 0 nmos_rvt nfin=2",
            f"N{name}L4 {name}LB {name}QB VDD VDD pmos_rvt nfin=2",
            # the load inverters' outputs are nets of the testbench, so they carry the wire estimate too;
            # without it their bare drain capacitance stopped ff, -40 C decks with "timestep too small"
            f"C{name}LQ {name}LQ 0 {{cwire}}",
            f"C{name}LB {name}LB 0 {{cwire}}",
            # the latch holds in reset, so the operating point has to be told a state
            f".nodeset v({name}Q)=0 v({name}QB)={{vdd}}"]


def deck(folder, parts, stop, vectors, data, fall=1e-9):
    lines = ["comparator testbench"] + ngspice.header(folder) + [
        "VDD VDD 0 {vdd}",
        # clock starts high so that the operating point is the reset state
        f"VCK CKS 0 pulse({{vdd}} 0 {fall:.4e} {EDGE} {EDGE} {PERIOD / 2 - EDGE} {PERIOD})",
        *parts,
        # The direct operating-point attempt can hit a singular matrix on idle devices of the OSDI
        # model, so gmin stepping starts at once.
        ".options method=trap noopiter",
        ".control",
        f"tran 2p {stop} 0 2p",
        f"wrdata {data} " + " ".join(f"v({v})" for v in vectors),
        "echo habqdll_done",
        ".endc",
        ".end"]
    return "\n".join(lines)


SLOTS = 9


def run_bench_deck(deck, folder, values, name, steps=RETRY_STEPS):
    """run_deck's retries for benches/DECK.sp, whose tstep parameter takes each step; returns the CPU
    seconds of every attempt."""
    started = os.times()
    for attempt, factor in enumerate(steps):
        step = float(f"{2e-12 * factor:.3e}")
        if attempt:
            print(f"comparator: {name} stopped with a time step too small, again at {step:.3e} s", file=sys.stderr)
        try:
            ngspice.run_deck(deck, folder, dict(values, tstep=step), name)
            break
        except ngspice.SimulationError as error:
            if "too small" not in str(error).lower() or attempt == len(steps) - 1:
                raise
    ended = os.times()
    return (ended.children_user - started.children_user) + (ended.children_system - started.children_system)


def search_offsets(folder, vdd, codes, common=COMMON_MODE, span=SEARCH_SPAN, steps=SEARCH_STEPS):
    """Input difference at which Q turns to 1 for every trim code, one code a slot of the search deck."""
    codes = list(codes)
    if len(codes) != SLOTS:
        raise MeasureError(f"the search deck takes {SLOTS} codes, not {len(codes)}")
    bracket = {code: [-span, span] for code in codes}
    names = [f"Q{slot}" for slot in range(1, SLOTS + 1)]
    cpu = 0.0

    # bracket check at both ends, then bisection
    for step in range(steps + 1):
        if step == 0:
            runs = [[bracket[code][end] for code in codes] for end in (0, 1)]
        else:
            runs = [[0.5 * sum(bracket[code]) for code in codes]]
        decided = []
        for diffs in runs:
            values = {"cm": common}
            values.update({f"code{slot}": code for slot, code in enumerate(codes, 1)})
            values.update({f"diff{slot}": diff for slot, diff in enumerate(diffs, 1)})
            cpu += run_bench_deck("comparator_search", folder, values, "search")
            wave = measure.read_wrdata(folder / "search.txt", ["CKS"] + names)
            decided.append([int(logic_levels(wave[name][1][-1:], vdd)[0]) for name in names])
        for index, code in enumerate(codes):
            if step == 0:
                if (decided[0][index], decided[1][index]) != (0, 1):
                    raise MeasureError(f"code {code}: threshold outside +-{span * 1e3:.0f} mV")
            else:
                bracket[code] = list(bisect_step(*bracket[code], decided[0][index]))
    return {code: 0.5 * sum(bracket[code]) for code in codes}, cpu


def trim_monotonic(thresholds):
    """1 when the threshold falls at every step between the measured codes, taken in code order."""
    codes = sorted(thresholds)
    if len(codes) < 2:
        raise MeasureError("two or more codes are needed")
    return all(thresholds[high] < thresholds[low] for low, high in zip(codes[:-1], codes[1:]))


def trim_range(thresholds):
    """Thresholds at codes 127 and 0, the middle of that range, the threshold at code 64 and the mean
    step, all in V."""
    missing = [code for code in (0, CENTRE, 127) if code not in thresholds]
    if missing:
        raise MeasureError(f"no threshold at code {missing[0]}")
    bottom, top, centre = thresholds[127], thresholds[0], thresholds[CENTRE]
    if not all(np.isfinite([bottom, top, centre])):
        raise MeasureError("a threshold that is not a number")
    if not bottom < centre < top:
        raise MeasureError("the thresholds do not fall from code 0 through 64 to 127")
    return {"bottom": bottom, "top": top, "middle": 0.5 * (top + bottom), "centre": centre,
            "step": (top - bottom) / 127}


def stability(folder, vdd, offset):
    """Alternating decisions around the threshold for UPDATES updates, inputs moved mid-update."""
    signs = [1 if k % 2 == 0 else -1 for k in range(UPDATES + 1)]
    stop = 1e-9 + (UPDATES + 1) * PERIOD + 0.2e-9
    seconds = run_bench_deck("comparator_stable", folder, {"offset": offset, "tstop": stop}, "stable")
    wave = measure.read_wrdata(folder / "stable.txt", ["SCLK", "SQ", "SQB"])
    t, clock = wave["SCLK"]
    decisions, resolve = held_decisions(t, wave["SQ"][1], clock, vdd, PERIOD / 2)
    complements, _ = held_decisions(t, wave["SQB"][1], clock, vdd, PERIOD / 2)
    expected = np.array([1 if s > 0 else 0 for s in signs[:decisions.size]])
    stable = bool(np.array_equal(decisions, expected) and np.array_equal(complements, 1 - expected))
    return stable, float(np.max(resolve)), seconds


# input-referred noise

NOISE_FALL = 0.1e-9
NOISE_STEP = "2p"
NOISE_NODES = ("xa", "xb", "oa", "ob", "tail")
RAILS = ("vdd", "0")
LADDER = (-6e-3, 0.0, 6e-3)
LADDER_STOP = 0.4e-9
# The ladder's threshold is read where its gain first reaches LADDER_GAIN, still linear over
# +-6 mV. The noise deck is read where its gain reaches READ_GAIN, with every copy still within
# LINEAR_LIMIT of the reference.
LADDER_GAIN = 8.0
READ_GAIN = 15.0
READ_SPAN = 1.6
LINEAR_LIMIT = 0.06
# the gain is taken from both sides, which cancels the latch's square term, so the check only guards
# against a reference far from its threshold; at the filter's common mode near 0.19 V the ladder's
# linear threshold leaves the reference up to 10% off centre at tt
SYMMETRY_LIMIT = 0.15
# +-2 mV left the gain copies 5% out of symmetry at tt at the filter's common mode near 0.19 V
GAIN_STEP = 1e-3
# 20 aC is about 2 mV at the input. At 1 aC the solver's own scatter between copies was as large
# as the kick's effect, and at 10 aC it was still about a tenth of it. The tail floats at about
# 0.4 fF in reset, where 20 aC moved it by more than a tenth of its swing at ss.
KICK_CHARGES = {"xa": 20e-18, "xb": 20e-18, "oa": 8e-18, "ob": 8e-18, "tail": 10e-18}
KICK_WIDTH = 1e-12
KICK_SWING_LIMIT = 0.1
# Kick instants from the clock's falling edge, in units of the ladder's span from that edge to
# LADDER_GAIN. The latch nodes keep a kick for tens of ps in reset, so the first is a whole span
# early. The reset switches turn off within a few ps of the edge, where the instants crowd.
INSTANTS = (-1.0, -0.45, -0.18, -0.06, 0.0, 0.06, 0.16, 0.32, 0.55, 0.85)
KICK_START = 10e-12
# Every clean kick deck finds its operating point by dynamic gmin stepping alone (noopiter). A deck
# that found none spent 17 minutes at ff in true gmin stepping, source stepping and the transient
# operating point before failing all the same, so those three are switched off. optran's first
# argument 0 keeps noopiter, and its step of 0 deselects the transient operating point.
KICK_SEARCH = ("set dyngmin", "optran 0 1 0 0 10u 0")
# the filter's input capacitance is taken at the bias point of this instant, mid-integration
SOURCE_INSTANT = 0.32
FLICKER_LOW_HZ = 1e6
FLICKER_HIGH_HZ = 0.5 / PERIOD


def noise_tools():
    benches = str(Path(__file__).resolve().parent)
    if benches not in sys.path:
        sys.path.insert(0, benches)
    import noise
    return noise


def quiet_run(text, folder, name, notes):
    """run_deck with its rerun notices kept in notes rather than printed."""
    # the notices are passed by hand: a redirected sys.stderr would also catch the lines of the
    # decks that the model fit runs beside the noise estimate
    return run_deck(text, folder, name, notes=notes)


def charge_kicks(kicks):
    """One current source a kick, a triangle of KICK_WIDTH carrying its charge into the node."""
    lines = []
    for index, (node, time, charge) in enumerate(kicks):
        peak = 2 * charge / KICK_WIDTH
        lines.append(f"Ikick{index} 0 {node} pwl(0 0 {time:.6e} 0 {time + KICK_WIDTH / 2:.6e} {peak:.6e} "
                     f"{time + KICK_WIDTH:.6e} 0)")
    return lines


def noise_deck(folder, name, copies, common, stop, saved, extra=(), fall=NOISE_FALL, control=()):
    """Comparators at code 64, each with its own filter and clock driver, written to a binary raw file,
    with control lines ahead of the transient."""
    parts = []
    for copy, diff in copies.items():
        parts += comparator(copy, CENTRE, common + diff / 2, common - diff / 2)
    lines = ["comparator noise testbench"] + ngspice.header(folder) + [
        "VDD VDD 0 {vdd}",
        f"VCK CKS 0 pulse({{vdd}} 0 {fall:.4e} {EDGE} {EDGE} {PERIOD / 2 - EDGE} {PERIOD})",
        *parts,
        *extra,
        ".save " + " ".join(f"v({net})" for net in saved),
        # fifty copies leave the operating point without a solution at ff, -40 C at the filter's common
        # mode (gmin stepping fails on the latch nodes); 10 Gohm from every node gives it one, as in the
        # detector's comparator decks
        ".options method=trap noopiter rshunt=1e10",
        ".control",
        *control,
        "set filetype=binary",
        f"tran {NOISE_STEP} {stop:.4e} 0 {NOISE_STEP}",
        f"write {name}.raw",
        "echo habqdll_done",
        ".endc",
        ".end"]
    return "\n".join(lines)


def vector(wave, net):
    try:
        return wave[f"v({net.lower()})"]
    except KeyError:
        raise MeasureError(f"the run saved no vector of {net}") from None


def differential(wave, copy):
    return vector(wave, f"x{copy}.oa") - vector(wave, f"x{copy}.ob")


def first_reach(t, gain, level, after):
    """First time after a given time at which |gain| reaches level, interpolated."""
    t = np.asarray(t, float)
    magnitude = np.abs(np.asarray(gain, float))
    index = np.nonzero((t > after) & (magnitude >= level))[0]
    if index.size == 0:
        raise MeasureError(f"the gain never reaches {level:g}")
    k = index[0]
    if k == 0 or t[k - 1] <= after:
        return float(t[k])
    return float(np.interp(level, magnitude[k - 1:k + 1], t[k - 1:k + 1]))


def ladder_points(t, clock, waves, diffs, vdd):
    """Clock edge, threshold and the time the gain reaches LADDER_GAIN, from copies at the input
    differences diffs (lowest and highest first and last)."""
    t = np.asarray(t, float)
    diffs = np.asarray(diffs, float)
    if len(waves) != diffs.size or diffs.size < 2 or np.any(np.diff(diffs) <= 0):
        raise MeasureError("the ladder needs rising input differences and a waveform for each")
    falls = measure.crossings(t, clock, vdd / 2, "fall")
    if falls.size == 0:
        raise MeasureError("the clock does not fall")
    edge = float(falls[0])
    gain = (np.asarray(waves[-1]) - np.asarray(waves[0])) / (diffs[-1] - diffs[0])
    linear = first_reach(t, gain, LADDER_GAIN, edge)
    levels = np.array([np.interp(linear, t, w) for w in waves])
    slope, intercept = np.polyfit(diffs, levels, 1)
    threshold = -intercept / slope
    if not diffs[0] < threshold < diffs[-1]:
        raise MeasureError(f"threshold {threshold * 1e3:.2f} mV lies outside the ladder")
    if np.max(np.abs(levels - (slope * diffs + intercept))) > 0.1 * np.ptp(levels):
        raise MeasureError("the ladder is not linear where it is read")
    return edge, float(threshold), linear


def kick_sensitivities(records, reference, gain, count):
    """Input-referred volts per coulomb of every kicked node at each of count instants.

    records holds (node, instant, charge, response), where response is the kicked copy's
    differential at the read time, reference the unkicked copy's and gain its change per volt of
    input difference.
    """
    if not (np.isfinite(gain) and gain != 0 and np.isfinite(reference)):
        raise MeasureError("the reference or its gain is not a usable number")
    table = {}
    for node, instant, charge, response in records:
        if not (np.isfinite(charge) and charge != 0 and np.isfinite(response)):
            raise MeasureError(f"the kick on {node} at instant {instant} is garbled")
        if (node, instant) in table:
            raise MeasureError(f"two kicks on {node} at instant {instant}")
        table[(node, instant)] = (response - reference) / (charge * gain)
    if not table:
        raise MeasureError("no kick records")
    result = {}
    for node in dict.fromkeys(node for node, *_ in records):
        missing = [k for k in range(count) if (node, k) not in table]
        if missing:
            raise MeasureError(f"no kick on {node} at instant {missing[0]}")
        result[node] = np.array([table[(node, k)] for k in range(count)])
    return result


def instant_widths(times):
    """Time each instant stands for: halfway to its neighbours, the ends mirrored."""
    t = np.asarray(times, float)
    if t.size < 2 or np.any(np.diff(t) <= 0):
        raise MeasureError("instants must rise, two or more")
    edges = np.concatenate([[1.5 * t[0] - 0.5 * t[1]], 0.5 * (t[1:] + t[:-1]), [1.5 * t[-1] - 0.5 * t[-2]]])
    return np.diff(edges)


def terminal_sensitivity(sensitivity, node, count):
    if node in RAILS:
        return np.zeros(count)
    if node not in sensitivity:
        raise MeasureError(f"no kicks on {node}")
    return np.asarray(sensitivity[node], float)


def device_variances(sensitivity, widths, densities, terminals):
    """White input variance (V^2) from each device's channel noise.

    densities[device] holds the one-sided white density (A^2/Hz) at each instant and
    terminals[device] its drain and source. White noise in separate windows is independent, and
    its charge over a window w has variance S w / 2. The channel current leaves one terminal and
    enters the other, so it acts through the difference of their sensitivities.
    """
    w = np.asarray(widths, float)
    result = {}
    for device, (drain, source) in terminals.items():
        if device not in densities:
            raise MeasureError(f"no noise density of {device}")
        s = np.asarray(densities[device], float)
        if s.shape != w.shape or not np.all(np.isfinite(s)) or np.any(s < 0):
            raise MeasureError(f"the density of {device} is garbled")
        h = terminal_sensitivity(sensitivity, drain, w.size) - terminal_sensitivity(sensitivity, source, w.size)
        if h.shape != w.shape:
            raise MeasureError(f"the sensitivities of {device}'s terminals do not cover every instant")
        result[device] = float(np.sum(s / 2 * h ** 2 * w))
    return result


def device_flicker(sensitivity, widths, excess, terminals, frequencies, low=FLICKER_LOW_HZ, high=FLICKER_HIGH_HZ):
    """Input variance (V^2) from each device's flicker noise over [low, high].

    excess[device] holds the density above the white level (instants by frequencies). A flicker
    current is slow against a decision, so the instants of one device add in amplitude, each with
    the sign of its sensitivity.
    """
    noise = noise_tools()
    w = np.asarray(widths, float)
    result = {}
    for device, (drain, source) in terminals.items():
        if device not in excess:
            raise MeasureError(f"no noise density of {device}")
        f = np.atleast_2d(np.asarray(excess[device], float))
        if f.shape != (w.size, len(frequencies)) or not np.all(np.isfinite(f)) or np.any(f < 0):
            raise MeasureError(f"the flicker density of {device} is garbled")
        h = terminal_sensitivity(sensitivity, drain, w.size) - terminal_sensitivity(sensitivity, source, w.size)
        amplitude = np.abs(np.sum((h * w)[:, None] * np.sqrt(f), axis=0))
        result[device] = noise.band_integral(frequencies, amplitude ** 2, low, high)
    return result


def read_device_spectra(path, devices, frequencies, limit=1e-9):
    """{device: A^2/Hz} from a wrdata file of per-device onoise vectors (A/sqrt(Hz) through a 1 ohm sense)."""
    path = Path(path)
    data = measure.load_table(path)
    if data.shape != (len(frequencies), 2 * len(devices)):
        raise MeasureError(f"{path}: {data.shape} values for {len(devices)} devices at {len(frequencies)} frequencies")
    result = {}
    for k, device in enumerate(devices):
        if not np.allclose(data[:, 2 * k], frequencies, rtol=1e-6):
            raise MeasureError(f"{path}: frequencies differ from the sweep")
        density = data[:, 2 * k + 1]
        if not np.all(np.isfinite(density)) or np.any(density < 0) or not np.any(density > 0):
            raise MeasureError(f"{path}: the density of {device} is not a positive number")
        if np.any(density > limit):
            raise MeasureError(f"{path}: a density of {np.max(density):.3g} is above {limit:g}")
        result[device] = density ** 2
    return result


def short_net(net, instance):
    """Kicked node or rail name of a flattened net, else None."""
    if net in RAILS:
        return net
    prefix = f"{instance}."
    if net.startswith(prefix) and net[len(prefix):] in NOISE_NODES:
        return net[len(prefix):]
    return None


def channel_terminals(devices, instance):
    """Transistors whose channel touches a kicked node, as {device: (drain, source)} in node names,
    with the flattened net each is sensed on."""
    terminals, sensed = {}, {}
    for name, nodes, _ in devices:
        if not name.startswith("n"):
            continue
        drain, source = nodes[0], nodes[2]
        ends = short_net(drain, instance), short_net(source, instance)
        touched = [end for end in ends if end in NOISE_NODES]
        if not touched:
            continue
        if None in ends:
            raise MeasureError(f"{name} joins a kicked node to an unkicked net")
        terminals[name] = ends
        sensed[name] = drain if ends[0] in NOISE_NODES else source
    return terminals, sensed


def device_noise_deck(folder, devices, held, points, sensing, sweep):
    """Held nets on DC sources at each bias point; .noise of the current into each sensed net with
    every device's own contribution written out."""
    noise = noise_tools()
    every = noise.block_nets(devices)
    alias = {n: f"h{k}" for k, n in enumerate(every)}
    lines = ["* comparator device noise at held bias points"] + ngspice.header(folder)
    lines += ["Vnin NIN 0 dc 0 ac 1", "Rnin NIN 0 1k noisy=0"]
    lines += [" ".join([name] + [alias.get(n, n) for n in nodes] + rest) for name, nodes, rest in devices]
    lines += [f"V{alias[n]} {alias[n]} 0 dc 0" for n in held]
    lines += [f"Hs{alias[n]} S{alias[n]} 0 V{alias[n]} 1" for n in sensing]
    lines += [".control"]
    plot = 0
    files = []
    for values, tag in points:
        missing = [n for n in every if n not in values]
        if missing:
            raise MeasureError(f"no bias value for {', '.join(missing[:5])}")
        lines += [f"alter V{alias[n]} dc={values[n]:.6g}" for n in held]
        for net, members in sensing.items():
            plot += 2
            lines += [f"noise v(S{alias[net]}) Vnin {sweep} 1",
                      f"wrdata {tag}_{alias[net]}.txt " + " ".join(f"noise{plot - 1}.onoise_{m}" for m in members)]
            files.append((tag, members, Path(folder) / f"{tag}_{alias[net]}.txt"))
    lines += ["echo habqdll_done", ".endc", ".end"]
    return "\n".join(lines), files


def source_noise_deck(folder, devices, held, values, outputs, sweep):
    """Voltage noise between the two outputs with the held nets on DC sources."""
    noise = noise_tools()
    every = noise.block_nets(devices)
    alias = {n: f"h{k}" for k, n in enumerate(every)}
    missing = [n for n in held if n not in values]
    if missing:
        raise MeasureError(f"no bias value for {', '.join(missing[:5])}")
    lines = ["* comparator input noise from its source"] + ngspice.header(folder)
    lines += ["Vnin NIN 0 dc 0 ac 1", "Rnin NIN 0 1k noisy=0"]
    lines += [" ".join([name] + [alias.get(n, n) for n in nodes] + rest) for name, nodes, rest in devices]
    lines += [f"V{alias[n]} {alias[n]} 0 dc {values[n]:.6g}" for n in held]
    positive, negative = (alias[n] for n in outputs)
    lines += [".control", f"noise v({positive},{negative}) Vnin {sweep}",
              "wrdata source_noise.txt noise1.onoise_spectrum", "echo habqdll_done", ".endc", ".end"]
    return "\n".join(lines)


def input_noise(folder, vdd, common):
    """Input-referred rms noise (V) of the comparator at code 64 on its filter, with details and CPU seconds.

    An estimate from charge-kick sensitivities in one transient of many copies and .noise at the
    bias points of the kicks (transistor-level), not a noise simulation of the running circuit.
    The filter's own thermal noise at the comparator input is added from .noise of the filter
    loaded by the comparator. Flicker counts from FLICKER_LOW_HZ to half the update rate.
    """
    from habqdll import netlist

    noise = noise_tools()
    folder = noise.subfolder(folder, "input_noise")
    frequencies = noise.sweep_frequencies()
    cpu = 0.0
    notes = []

    # threshold and timing from a ladder of input differences
    names = [f"L{k}" for k in range(len(LADDER))]
    saved = ["L0CLK"] + [f"x{n}.{node}" for n in names for node in ("oa", "ob")]
    text = noise_deck(folder, "ladder", dict(zip(names, LADDER)), common, NOISE_FALL + LADDER_STOP, saved)
    cpu += quiet_run(text, folder, "ladder", notes)
    wave = noise.read_raw(folder / "ladder.raw")
    edge, threshold, linear = ladder_points(wave["time"], vector(wave, "L0CLK"),
                                            [differential(wave, n) for n in names], LADDER, vdd)
    span = linear - edge

    # the reset state is the operating point, so the noise deck's clock falls later or earlier to
    # put its first kick KICK_START into the run
    shift = KICK_START - (edge + span * INSTANTS[0])
    if NOISE_FALL + shift < KICK_START:
        raise MeasureError("the clock would fall before the first kick")
    edge += shift
    times = edge + span * np.array(INSTANTS)

    # reference, gain and kicked copies in one deck
    copies = {"R": threshold, "P": threshold + GAIN_STEP, "M": threshold - GAIN_STEP}
    kicks, plan = [], []
    for node in NOISE_NODES:
        for index, time in enumerate(times):
            copy = f"K{len(plan)}"
            copies[copy] = threshold
            kicks.append((f"x{copy.lower()}.{node}", time, KICK_CHARGES[node]))
            plan.append((copy.lower(), node, index))
    cells = netlist.subcircuits(noise.cell_texts())
    instance = next(line for line in comparator("R", CENTRE, 0, 0) if line.startswith("XR "))
    devices = noise.flatten(cells, instance)
    nets = noise.block_nets(devices)
    saved = nets + [f"x{copy.lower()}.{node}" for copy in copies for node in ("oa", "ob")]
    saved += [node for node, _, _ in kicks]
    text = noise_deck(folder, "kicks", copies, common, edge + READ_SPAN * span, saved, charge_kicks(kicks),
                      NOISE_FALL + shift, KICK_SEARCH)
    cpu += quiet_run(text, folder, "kicks", notes)
    wave = noise.read_raw(folder / "kicks.raw")
    t = wave["time"]

    # read time, gain and linearity
    level = {copy: differential(wave, copy) for copy in ("r", "p", "m")}
    read = first_reach(t, (level["p"] - level["m"]) / (2 * GAIN_STEP), READ_GAIN, times[-1] + KICK_WIDTH)
    at = {copy: float(np.interp(read, t, v)) for copy, v in level.items()}
    gain = (at["p"] - at["m"]) / (2 * GAIN_STEP)
    if abs((at["p"] - at["r"]) - (at["r"] - at["m"])) > SYMMETRY_LIMIT * abs(at["p"] - at["m"]):
        raise MeasureError("the gain copies are not symmetric about the reference at the read time")
    if max(abs(at["p"] - at["r"]), abs(at["m"] - at["r"])) > LINEAR_LIMIT:
        raise MeasureError("the gain copies leave the linear range before the read time")
    records = []
    for copy, node, index in plan:
        response = float(np.interp(read, t, differential(wave, copy)))
        if abs(response - at["r"]) > LINEAR_LIMIT:
            raise MeasureError(f"copy {copy} leaves the linear range before the read time")
        after = times[index] + KICK_WIDTH
        own, reference = vector(wave, f"x{copy}.{node}"), vector(wave, f"xr.{node}")
        moved = abs(np.interp(after, t, own) - np.interp(after, t, reference))
        if moved > KICK_SWING_LIMIT * np.ptp(reference):
            raise MeasureError(f"the kick on {node} moves it by {moved * 1e3:.1f} mV, too far for a sensitivity")
        records.append((node, index, KICK_CHARGES[node], response))
    sensitivity = kick_sensitivities(records, at["r"], gain, len(times))
    widths = instant_widths(times)

    # device noise at the bias point of every instant
    terminals, sensed_on = channel_terminals(devices, "xr")
    sensing = {}
    for device, net in sensed_on.items():
        sensing.setdefault(net, []).append(device)
    ports = [w.lower() for w in instance.split()[1:-1]]
    held = noise.held_nets(devices, ports, list(sensing))
    points = [({n: float(np.interp(time, t, vector(wave, n))) for n in nets}, f"k{index}")
              for index, time in enumerate(times)]
    text, files = device_noise_deck(folder, devices, held, points, sensing, noise.NOISE_SWEEP)
    _, seconds = ngspice.run(text, folder, "device_noise", minutes=10)
    cpu += seconds
    white = {device: np.zeros(len(times)) for device in terminals}
    excess = {device: np.zeros((len(times), frequencies.size)) for device in terminals}
    for tag, members, path in files:
        index = int(tag[1:])
        for device, density in read_device_spectra(path, members, frequencies).items():
            white[device][index], excess[device][index] = noise.split_white(frequencies, density)
    white_parts = device_variances(sensitivity, widths, white, terminals)
    flicker_parts = device_flicker(sensitivity, widths, excess, terminals, frequencies)

    # the filter's thermal noise at the comparator input, with the comparator held mid-integration
    middle = INSTANTS.index(SOURCE_INSTANT)
    filter_line = "XRF RSP RSN RINP RINN 0 lpf"
    both = noise.flatten(cells, filter_line) + devices
    values = dict(points[middle][0], rsp=common + threshold / 2, rsn=common - threshold / 2)
    source_held = [n for n in held if n not in ("rinp", "rinn")] + ["rsp", "rsn"]
    text = source_noise_deck(folder, both, source_held, values, ("rinp", "rinn"), noise.NOISE_SWEEP)
    _, seconds = ngspice.run(text, folder, "source_noise", minutes=5)
    cpu += seconds
    source_density = noise.read_spectrum(folder / "source_noise.txt", frequencies, limit=1e-5)
    source = noise.band_integral(frequencies, source_density, frequencies[0], frequencies[-1])

    white_total = sum(white_parts.values())
    flicker_total = sum(flicker_parts.values())
    comparator_variance = white_total + flicker_total
    details = {
        "comparator_v": float(np.sqrt(comparator_variance)),
        "comparator_white_v": float(np.sqrt(white_total)),
        "comparator_flicker_v": float(np.sqrt(flicker_total)),
        "filter_v": float(np.sqrt(source)),
        "devices_v": {device: float(np.sqrt(white_parts[device] + flicker_parts[device])) for device in terminals},
        "peak_v_per_c": {node: float(np.max(np.abs(h))) for node, h in sensitivity.items()},
        "sensitivity_v_per_c": {node: [float(x) for x in h] for node, h in sensitivity.items()},
        "instants_s": [float(x - edge) for x in times],
        "gain": float(gain),
        "read_time_s": float(read - edge),
        "threshold_v": float(threshold),
        "kicks": len(kicks),
        "white_a2_per_hz": {device: [float(x) for x in white[device]] for device in terminals},
        "terminals": terminals,
        "fall_s": NOISE_FALL + shift,
        "edge_s": float(edge),
        "span_s": float(span),
        "notes": notes,
    }
    return float(np.sqrt(comparator_variance + source)), details, cpu


# transient cross-check with seeded noise currents

CHECK_CENTRE = 40
CHECK_SIDE = 12
CHECK_SAMPLE = 2e-12
# a copy at the threshold is read with the estimate's read time, where 2.5 sigma of noise already
# takes it past LINEAR_LIMIT; up to twice that, the latch stays within a few per cent of linear
CHECK_LINEAR_LIMIT = 2 * LINEAR_LIMIT
CHECK_SEED = 1
CHECK_STOP = 3.5


def white_samples(times, widths, density, sample, rng):
    """PWL points of a white current over the instants' cells: samples every sample seconds of
    variance S / (2 sample), S being the one-sided density of the cell they fall in, so that the
    charge over a window w has variance S w / 2."""
    times = np.asarray(times, float)
    widths = np.asarray(widths, float)
    density = np.asarray(density, float)
    if density.shape != times.shape or not np.all(np.isfinite(density)) or np.any(density < 0):
        raise MeasureError("a noise density for every instant is needed")
    edges = np.concatenate([[times[0] - widths[0] / 2], times + widths / 2])
    grid = np.arange(max(edges[0], sample), edges[-1], sample)
    cell = np.clip(np.searchsorted(edges, grid, side="right") - 1, 0, times.size - 1)
    values = rng.standard_normal(grid.size) * np.sqrt(density[cell] / (2 * sample))
    return [(grid[0] - sample, 0.0)] + list(zip(grid, values)) + [(grid[-1] + sample, 0.0)]


def normal_cdf(x):
    """Standard normal distribution function (Abramowitz and Stegun 7.1.26, error below 1e-7)."""
    x = np.asarray(x, float)
    z = np.abs(x) / np.sqrt(2)
    k = 1 / (1 + 0.3275911 * z)
    poly = k * (0.254829592 + k * (-0.284496736 + k * (1.421413741 + k * (-1.453152027 + k * 1.061405429))))
    erf = 1 - poly * np.exp(-z * z)
    return 0.5 * (1 + np.sign(x) * erf)


def probit_fit(diffs, decisions):
    """Threshold and rms noise of a decision that reads 1 with probability Phi((diff - mu) / sigma),
    by maximum likelihood on a grid."""
    diffs = np.asarray(diffs, float)
    decisions = np.asarray(decisions)
    if diffs.size != decisions.size or diffs.size < 4 or not set(np.unique(decisions)) <= {0, 1}:
        raise MeasureError("a decision of 0 or 1 for every input difference is needed")
    if np.all(decisions == decisions[0]):
        raise MeasureError("every decision is the same, so the noise cannot be fitted")
    spread = max(np.ptp(diffs), 1e-6)
    mu = np.linspace(diffs.min() - spread, diffs.max() + spread, 81)
    sigma = np.geomspace(spread / 100, spread * 10, 121)
    p = np.clip(normal_cdf((diffs[None, None, :] - mu[:, None, None]) / sigma[None, :, None]), 1e-12, 1 - 1e-12)
    likelihood = np.sum(np.where(decisions == 1, np.log(p), np.log(1 - p)), axis=2)
    best = np.unravel_index(np.argmax(likelihood), likelihood.shape)
    return float(mu[best[0]]), float(sigma[best[1]])


def transient_noise(folder, vdd, common, details, seed=CHECK_SEED):
    """Cross-check of the comparator's device noise: a transient with seeded noise currents across
    every kicked device's channel, sized from the same .noise densities.

    CHECK_CENTRE copies sit at the threshold and CHECK_SIDE at each of +-1 estimated sigma. The
    copies at the threshold give the rms of their differential at the read time over the gain, and
    the sign of each must be its decision. All decisions give a probit fit. A decision is read on
    the latch nodes at the end of the run, because a copy within microvolts of its threshold has
    not yet turned its SR latch there. Returns (linear sigma, probit sigma, figures, CPU seconds).
    """
    noise = noise_tools()
    folder = noise.subfolder(folder, "noise_check")
    rng = np.random.default_rng(seed)
    threshold = details["threshold_v"]
    estimate = details["comparator_v"]
    edge, span = details["edge_s"], details["span_s"]
    times = edge + np.array(details["instants_s"])
    widths = instant_widths(times)

    offsets = [0.0] * CHECK_CENTRE + [estimate] * CHECK_SIDE + [-estimate] * CHECK_SIDE
    copies = {"R": threshold, "P": threshold + GAIN_STEP, "M": threshold - GAIN_STEP}
    copies.update({f"N{k}": threshold + offset for k, offset in enumerate(offsets)})
    sources = []
    for k in range(len(offsets)):
        for device, ends in details["terminals"].items():
            nets = [end.upper() if end in RAILS else f"xn{k}.{end}" for end in ends]
            points = white_samples(times, widths, details["white_a2_per_hz"][device], CHECK_SAMPLE, rng)
            sources.append(f"In{k}_{device} {nets[0]} {nets[1]} pwl("
                           + " ".join(f"{t:.6e} {i:.6e}" for t, i in points) + ")")
    saved = [f"x{copy.lower()}.{node}" for copy in copies for node in ("oa", "ob")]
    text = noise_deck(folder, "check", copies, common, edge + CHECK_STOP * span, saved, sources, details["fall_s"])
    notes = []
    cpu = quiet_run(text, folder, "check", notes)
    wave = noise.read_raw(folder / "check.raw")
    t = wave["time"]

    read = edge + details["read_time_s"]
    at = {copy: float(np.interp(read, t, differential(wave, copy.lower()))) for copy in copies}
    gain = (at["P"] - at["M"]) / (2 * GAIN_STEP)
    if not np.sign(gain) == np.sign(details["gain"]):
        raise MeasureError("the gain of the check deck has the other sign")
    centre = [f"N{k}" for k in range(CHECK_CENTRE)]
    samples = np.array([(at[copy] - at["R"]) / gain for copy in centre])
    if np.any(np.abs(samples * gain) > CHECK_LINEAR_LIMIT):
        raise MeasureError("a copy at the threshold leaves the linear range before the read time")
    # Q reads 1 above the threshold, where the differential over the gain is positive. The noise
    # stops with the last instant's cell, long before the end, so a quarter of VDD on the latch
    # can only grow from there.
    final = np.array([differential(wave, copy.lower())[-1] for copy in copies if copy.startswith("N")])
    if np.any(np.abs(final) < vdd / 4):
        raise MeasureError("a copy has not decided by the end of the run")
    decisions = (final / gain > 0).astype(int)
    above = np.array([at[copy] / gain > 0 for copy in centre])
    agree = np.mean(above == (decisions[:CHECK_CENTRE] == 1))
    mu, sigma = probit_fit(offsets, decisions)
    figures = {"agreement": float(agree), "probit_threshold_v": mu + threshold, "gain": float(gain), "notes": notes}
    return float(np.std(samples, ddof=1)), sigma, figures, cpu


def noise_main(arguments):
    """Input noise at the corner, at an optional common mode, with the transient cross-check on --check."""
    point = ngspice.corner()
    words = [word for word in arguments if word != "--check"]
    common = float(words[0]) if words else COMMON_MODE
    folder = ngspice.workdir("comparator_noise")
    sigma, details, cpu = input_noise(folder, point["vdd"], common)
    listing = ", ".join(f"{device.split('_')[0]} {value * 1e3:.3f}" for device, value in details["devices_v"].items())
    print(f"comparator: {point['name']}, common mode {common:g} V, input noise by device in mV rms: {listing}; "
          "estimate from .noise at the bias points and charge-kick sensitivities", file=sys.stderr)
    print(f"comp_noise_mv = {sigma * 1e3:.4f}")
    print(f"comp_noise_comparator_mv = {details['comparator_v'] * 1e3:.4f}")
    print(f"comp_noise_flicker_mv = {details['comparator_flicker_v'] * 1e3:.4f}")
    print(f"comp_noise_filter_mv = {details['filter_v'] * 1e3:.4f}")
    print(f"comp_noise_gain = {details['gain']:.2f}")
    print(f"comp_noise_read_ps = {details['read_time_s'] * 1e12:.1f}")
    print(f"comp_noise_cpu_s = {cpu:.1f}")
    if "--check" in arguments:
        linear, probit, figures, check_cpu = transient_noise(folder, point["vdd"], common, details)
        print(f"comp_noise_check_mv = {linear * 1e3:.4f}")
        print(f"comp_noise_probit_mv = {probit * 1e3:.4f}")
        print(f"comp_noise_check_agreement = {figures['agreement']:.3f}")
        print(f"comp_noise_check_cpu_s = {check_cpu:.1f}")
    return 0


# the trim range at the filter's common mode is about 1.6 times that at 0.25 V, beyond SEARCH_SPAN
RANGE_SPAN = 0.3
RANGE_STEPS = 15


def range_main(arguments):
    """Trim range at a given input common mode, such as the filter's in normal mode."""
    if len(arguments) != 1:
        raise MeasureError("comparator.py range takes one common mode in V")
    try:
        common = float(arguments[0])
    except ValueError:
        raise MeasureError(f"common mode {arguments[0]!r} is not a number") from None
    point = ngspice.corner()
    folder = ngspice.workdir("comparator_range")
    offsets, cpu = search_offsets(folder, point["vdd"], TRIM_CODES, common, RANGE_SPAN, RANGE_STEPS)
    listing = ", ".join(f"{code}: {value * 1e3:.2f}" for code, value in offsets.items())
    print(f"comparator: {point['name']}, common mode {common:g} V, thresholds in mV by trim code {listing}",
          file=sys.stderr)
    figures = trim_range(offsets)
    print(f"comp_range_bottom_mv = {figures['bottom'] * 1e3:.2f}")
    print(f"comp_range_top_mv = {figures['top'] * 1e3:.2f}")
    print(f"comp_range_middle_mv = {figures['middle'] * 1e3:.2f}")
    print(f"comp_range_code64_mv = {figures['centre'] * 1e3:.2f}")
    print(f"comp_range_step_mv = {figures['step'] * 1e3:.3f}")
    print(f"comp_range_cpu_s = {cpu:.1f}")
    return 0


def main():
    point = ngspice.corner()
    vdd = point["vdd"]
    folder = ngspice.workdir("comparator")

    offsets, cpu_search = search_offsets(folder, vdd, TRIM_CODES)
    listing = ", ".join(f"{code}: {value * 1e3:.2f}" for code, value in offsets.items())
    print(f"comparator: thresholds in mV by trim code {listing}", file=sys.stderr)
    steps = [offsets[low] - offsets[high] for low, high in CARRIES]
    mean_step = (offsets[0] - offsets[127]) / 127
    print(f"comp_offset_mv = {offsets[CENTRE] * 1e3:.3f}")
    print(f"comp_trim_step_mv = {max(np.abs(steps + [mean_step])) * 1e3:.3f}")
    print(f"comp_trim_min_carry_step_mv = {min(steps) * 1e3:.3f}")
    print(f"comp_trim_range_low_mv = {(offsets[0] - offsets[CENTRE]) * 1e3:.2f}")
    print(f"comp_trim_range_high_mv = {(offsets[127] - offsets[CENTRE]) * 1e3:.2f}")
    print(f"comp_trim_range_mv = {min(offsets[0] - offsets[CENTRE], offsets[CENTRE] - offsets[127]) * 1e3:.2f}")
    print(f"comp_trim_monotonic = {int(trim_monotonic(offsets))}")

    try:
        stable, resolve, cpu_stable = stability(folder, vdd, offsets[CENTRE])
    except MeasureError as error:
        print(f"comparator: {error}", file=sys.stderr)
        return 1
    print(f"comp_q_stable = {int(stable)}")
    print(f"comp_resolve_ps = {resolve * 1e12:.1f}")
    print(f"comparator_cpu_s = {cpu_search + cpu_stable:.1f}")
    return 0


if __name__ == "__main__":
    try:
        mode = sys.argv[1:2]
        if mode == ["noise"]:
            sys.exit(noise_main(sys.argv[2:]))
        sys.exit(range_main(sys.argv[2:]) if mode == ["range"] else main())
    except (MeasureError, ngspice.SimulationError) as error:
        print(f"comparator: {error}", file=sys.stderr)
        sys.exit(1)
