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
OVERDRIVE = 1e-3
UPDATES = 10
# a search deck's clock falls at 0.3 ns and its decision is read at 0.8 ns, as in the detector's
# comparator search; against the former 1 ns and 3.2 ns every threshold at tt came out the same to
# 0.01 mV (the decision resolves within 160 ps) for a third of the CPU
SEARCH_FALL = 0.3e-9
SEARCH_READ = 0.8e-9
RETRY_STEPS = (1.0, 0.78, 0.87, 0.68, 1.08, 0.59)


def spice_number(word):
    """Value of a SPICE number with an optional scale suffix (f, p, n, u, m)."""
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    word = word.lower()
    if word and word[-1] in scale:
        return float(word[:-1]) * scale[word[-1]]
    return float(word)


def run_deck(text, folder, name, steps=RETRY_STEPS):
    """Run a deck; when it stops with "timestep too small", run it again with another step.

    At ff, -40 C, decks with comparators stop now and then with "timestep too small" at a latch
    decision, at a time that moves with the step, so a different step gets through. Returns the
    CPU seconds of every attempt.
    """
    started = os.times()
    lines = text.split("\n")
    index = next(k for k, line in enumerate(lines) if line.startswith("tran "))
    words = lines[index].split()
    for attempt, factor in enumerate(steps):
        if attempt:
            step = f"{spice_number(words[1]) * factor:.3e}"
            lines[index] = " ".join([words[0], step, words[2], words[3], step] + words[5:])
            print(f"comparator: {name} stopped with a time step too small, again at {step} s", file=sys.stderr)
        try:
            ngspice.run("\n".join(lines), folder, name)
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


def search_offsets(folder, vdd, codes):
    """Input difference at which Q turns to 1 for every trim code, all codes in one deck a step."""
    bracket = {code: [-SEARCH_SPAN, SEARCH_SPAN] for code in codes}
    cpu = 0.0

    # bracket check, then bisection
    for step in range(SEARCH_STEPS + 1):
        probes = {}
        for code in codes:
            if step == 0:
                probes[f"L{code}"], probes[f"H{code}"] = bracket[code]
            else:
                probes[f"M{code}"] = 0.5 * sum(bracket[code])
        parts = []
        for name, diff in probes.items():
            parts += comparator(name, int(name[1:]), COMMON_MODE + diff / 2, COMMON_MODE - diff / 2)
        names = list(probes)
        text = deck(folder, parts, SEARCH_READ, ["CKS"] + [f"{n}Q" for n in names], "search.txt", fall=SEARCH_FALL)
        seconds = run_deck(text, folder, "search")
        cpu += seconds
        wave = measure.read_wrdata(folder / "search.txt", ["CKS"] + names)
        decided = {}
        for name in names:
            t, q = wave[name]
            decided[name] = int(logic_levels(q[-1:], vdd)[0])
        for code in codes:
            if step == 0:
                if (decided[f"L{code}"], decided[f"H{code}"]) != (0, 1):
                    raise MeasureError(f"code {code}: threshold outside +-{SEARCH_SPAN * 1e3:.0f} mV")
            else:
                bracket[code] = list(bisect_step(*bracket[code], decided[f"M{code}"]))
    return {code: 0.5 * sum(bracket[code]) for code in codes}, cpu


def trim_monotonic(thresholds):
    """1 when the threshold falls at every step between the measured codes, taken in code order."""
    codes = sorted(thresholds)
    if len(codes) < 2:
        raise MeasureError("two or more codes are needed")
    return all(thresholds[high] < thresholds[low] for low, high in zip(codes[:-1], codes[1:]))


def pwl(points):
    return "pwl(" + " ".join(f"{t:.4e} {v:.6f}" for t, v in points) + ")"


def stability(folder, vdd, offset):
    """Alternating decisions around the threshold for UPDATES updates, inputs moved mid-update."""
    start = 1e-9 + EDGE / 2
    signs = [1 if k % 2 == 0 else -1 for k in range(UPDATES + 1)]
    points_p, points_n = [], []
    for k, sign in enumerate(signs):
        diff = offset + sign * OVERDRIVE
        # move the inputs 0.5 ns after an evaluation starts, so the low-pass settles before the next
        when = 0.0 if k == 0 else start + (k - 1) * PERIOD + 0.5e-9
        if k:
            previous = offset + signs[k - 1] * OVERDRIVE
            points_p.append((when, COMMON_MODE + previous / 2))
            points_n.append((when, COMMON_MODE - previous / 2))
        points_p.append((when + (1e-12 if k else 0), COMMON_MODE + diff / 2))
        points_n.append((when + (1e-12 if k else 0), COMMON_MODE - diff / 2))
    parts = comparator("S", CENTRE, pwl(points_p), pwl(points_n))
    stop = 1e-9 + (UPDATES + 1) * PERIOD + 0.2e-9
    text = deck(folder, parts, stop, ["SCLK", "SQ", "SQB"], "stable.txt")
    seconds = run_deck(text, folder, "stable")
    wave = measure.read_wrdata(folder / "stable.txt", ["SCLK", "SQ", "SQB"])
    t, clock = wave["SCLK"]
    decisions, resolve = held_decisions(t, wave["SQ"][1], clock, vdd, PERIOD / 2)
    complements, _ = held_decisions(t, wave["SQB"][1], clock, vdd, PERIOD / 2)
    expected = np.array([1 if s > 0 else 0 for s in signs[:decisions.size]])
    stable = bool(np.array_equal(decisions, expected) and np.array_equal(complements, 1 - expected))
    return stable, float(np.max(resolve)), seconds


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
        sys.exit(main())
    except (MeasureError, ngspice.SimulationError) as error:
        print(f"comparator: {error}", file=sys.stderr)
        sys.exit(1)
