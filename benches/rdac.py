#!/usr/bin/env python3
"""Reference DAC bench: VREF at every code, linearity, and the settling of one-LSB steps at VREF."""

import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from habqdll import calibration, measure, mismatch, netlist, ngspice  # noqa: E402

CODES = 128
SEGMENTS = 16
FINE = 8
SELECT_PINS = [f"SB{k}" for k in range(SEGMENTS + 1)] + [f"FB{k}" for k in range(FINE + 1)]

# logic outputs are modelled as 100 ohm drivers to VDD or VSS with 20 ps edges
DRIVER_OHMS = 100
OPEN_OHMS = 1e8
EDGE = 20e-12

# VREG load while the line is absent: 175 ohm draws 3.0 mA at the top code at ss
LOAD_OHMS = 175

# code sequence of the settling run: fine steps either side of the seg 7 to seg 8 boundary
STEP_CODES = [62, 63, 64, 65, 64, 63]
STEP_SPACING = 25e-9
FIRST_STEP = 2e-9
SETTLE_BAND_LSB = 0.1


def selects(code):
    """Closed switches of a code: (SB list, FB list) of booleans, True where the select is driven low."""
    if not isinstance(code, (int, np.integer)) or not 0 <= code < CODES:
        raise ValueError(f"code {code!r} is outside 0..{CODES - 1}")
    segment, fine = divmod(int(code), FINE)
    coarse = [False] * (SEGMENTS + 1)
    coarse[segment] = coarse[segment + 1] = True
    tap = fine if segment % 2 == 0 else FINE - fine
    fine_select = [False] * (FINE + 1)
    fine_select[tap] = True
    return coarse, fine_select


def pin_levels(code):
    """Select pin name to closed (True) or open (False) for a code."""
    coarse, fine_select = selects(code)
    return dict(zip(SELECT_PINS, coarse + fine_select))


def static_select_lines(code):
    """Select drivers held at one code, as resistor pairs that a DC sweep can alter."""
    lines = []
    for pin, closed in pin_levels(code).items():
        lines.append(f"Rhi_{pin} {pin} VDD {OPEN_OHMS if closed else DRIVER_OHMS:g}")
        lines.append(f"Rlo_{pin} {pin} 0 {DRIVER_OHMS if closed else OPEN_OHMS:g}")
    return lines


def sequence_select_lines(codes, first, spacing):
    """Select drivers for a code sequence: codes[0] from the start, codes[k] from first + (k - 1) * spacing."""
    levels = [pin_levels(code) for code in codes]
    lines = []
    for pin in SELECT_PINS:
        states = [level[pin] for level in levels]
        if all(state == states[0] for state in states):
            lines.append(f"R_{pin} {pin} {'0' if states[0] else 'VDD'} {DRIVER_OHMS}")
            continue
        value = lambda closed: "0" if closed else "{vdd}"  # noqa: E731
        points = [f"0 {value(states[0])}"]
        for k in range(1, len(states)):
            if states[k] != states[k - 1]:
                start = first + (k - 1) * spacing
                points += [f"{start:.6g} {value(states[k - 1])}", f"{start + EDGE:.6g} {value(states[k])}"]
        lines.append(f"V_{pin} D_{pin} 0 PWL({' '.join(points)})")
        lines.append(f"R_{pin} {pin} D_{pin} {DRIVER_OHMS}")
    return lines


def load_lines(ohms=LOAD_OHMS):
    return [f"Rload VREG 0 {ohms:g}"]


def core_lines():
    """DAC and regulator with the enable from VDD."""
    pins = " ".join(SELECT_PINS)
    return [f"Xdac {pins} EN VREF VDD 0 rdac",
            "Xldo VREF EN VREG VDD 0 ldo",
            f"Ren EN VDD {DRIVER_OHMS}"]


# Newton from a plain start fails for DAC and regulator together at ss, and the gmin stepping
# that follows can stop on singular steps. Each block alone converges from these guesses, so
# the benches solve them apart first and start the joint solution from the result.
DAC_GUESS = {"VREF": "0.49", "xdac.T16": "0.535", "xdac.T0": "0.447", "xdac.E": "0.45", "xdac.O": "0.46",
             "xdac.W": "0.57", "xdac.F": "0.36", "xdac.TAIL": "0.25", "xdac.MIR": "{vdd-0.17}",
             "xdac.RG": "{vdd-0.17}", "xdac.ENB": "0"}
LDO_GUESS = {"VREG": "{vref}", "xldo.PG": "{vdd-0.22}", "xldo.MIR": "{vdd-0.25}", "xldo.TAIL": "{vref-0.25}",
             "xldo.NT": "0.4", "xldo.NB": "0.4", "xldo.ENB": "0"}
DAC_NODES = (list(DAC_GUESS) + ["xdac.BTOP", "xdac.RB", "xdac.RT"] + [f"xdac.T{k}" for k in range(1, 16)]
             + [f"xdac.N{k}" for k in range(1, 8)])
LDO_NODES = list(LDO_GUESS) + ["xldo.BTOP", "xldo.DEC"]


def nodeset(values):
    return ".nodeset " + " ".join(f"v({node})={value}" for node, value in values.items())


def read_values(log, nodes):
    """Node voltages from the node_value lines of a log, for nodes in any case (ngspice lowers them)."""
    values = {node.lower(): value for node, value in re.findall(r"^node_value (\S+) (\S+)", log, re.M)}
    missing = [node for node in nodes if node.lower() not in values]
    if missing:
        raise measure.MeasureError(f"no operating point value for {', '.join(missing)}")
    try:
        return {node: float(values[node.lower()]) for node in nodes}
    except ValueError:
        raise measure.MeasureError("an operating point value is not a number") from None


def dac_lines(code):
    return ["Vdd VDD 0 {vdd}", f"Ren EN VDD {DRIVER_OHMS}", f"Xdac {' '.join(SELECT_PINS)} EN VREF VDD 0 rdac"] \
        + static_select_lines(code)


def joint_state(folder, code, load_ohms=LOAD_OHMS):
    """Node voltages of DAC and regulator at a code, from operating points of each block alone, and the CPU seconds.

    The regulator runs into a resistor that draws about what the real load draws when running.
    """
    _, cpu_dac = ngspice.run_deck("rdac_op", folder, {"code": code}, "op_dac", minutes=5)
    dac = read_values((folder / "op_dac.log").read_text(), DAC_NODES)
    _, cpu_ldo = ngspice.run_deck("ldo_op", folder, {"vref": dac["VREF"], "load": load_ohms}, "op_ldo", minutes=5)
    ldo = read_values((folder / "op_ldo.log").read_text(), LDO_NODES)
    return {**dac, **ldo}, cpu_dac + cpu_ldo


def start_line(state, initial=False):
    """The state as .nodeset for an operating point, or as .ic for a transient started with uic."""
    line = nodeset({node: f"{value:.9g}" for node, value in state.items()})
    return line.replace(".nodeset", ".ic", 1) if initial else line


def dac_figures(vref):
    """Range, mean LSB, worst DNL in LSB and monotonicity of VREF indexed by code."""
    vref = np.asarray(vref, float)
    if vref.shape != (CODES,) or not np.all(np.isfinite(vref)):
        raise measure.MeasureError(f"need {CODES} finite VREF values, got shape {vref.shape}")
    steps = np.diff(vref)
    lsb = (vref[-1] - vref[0]) / (CODES - 1)
    if not lsb > 0:
        raise measure.MeasureError("VREF does not rise from code 0 to code 127")
    dnl = steps / lsb - 1
    return {
        "vref_min_v": float(vref.min()),
        "vref_max_v": float(vref.max()),
        "dac_lsb_mv": 1e3 * float(lsb),
        "dac_dnl_lsb": float(dnl[np.argmax(np.abs(dnl))]),
        "dac_monotonic": int(np.all(steps > 0)),
    }


def settling_time(t, v, start, end, band):
    """Time from start until v stays within band of its mean over the last tenth of [start, end]."""
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    if t.size != v.size or t.size < 2 or not np.all(np.isfinite(v)):
        raise measure.MeasureError("settling needs matching finite time and value arrays")
    if not (t[0] <= start < end <= t[-1]) or band <= 0:
        raise measure.MeasureError("settling window lies outside the waveform or the band is not positive")
    inside = (t >= start) & (t <= end)
    tail = inside & (t >= end - 0.1 * (end - start))
    if np.count_nonzero(tail) < 2:
        raise measure.MeasureError("too few points to find the final value")
    final = float(np.mean(v[tail]))
    if np.any(np.abs(v[tail] - final) > band):
        raise measure.MeasureError("the waveform has not settled by the end of the window")
    outside = inside & (np.abs(v - final) > band)
    if not np.any(outside):
        return 0.0, final
    last = np.nonzero(outside)[0][-1]
    return float(t[last + 1] - start), final


def read_points(log):
    """VREF per code from the dac_point lines of the sweep log."""
    values = {}
    for match in re.finditer(r"^dac_point (\d+) (\S+)", log, re.M):
        values[int(match.group(1))] = float(match.group(2))
    if sorted(values) != list(range(CODES)):
        raise measure.MeasureError(f"the sweep gave {len(values)} of {CODES} codes")
    return np.array([values[code] for code in range(CODES)])


def step_times(wave, lsb):
    """Settling time of VREF after every step of the sequence, in seconds."""
    t, v = wave["vref"]
    times = []
    for k in range(1, len(STEP_CODES)):
        start = FIRST_STEP + (k - 1) * STEP_SPACING
        settle, _ = settling_time(t, v, start, start + STEP_SPACING, SETTLE_BAND_LSB * lsb)
        times.append(settle)
    return times


# window mismatch: 15 mV * sqrt(2/nfin) on every device of DAC and regulator, seeds 1 to 12
# (HABQDLL_SEEDS sets the count), the regulator held at each end of the window
WINDOW_CODES = {"bottom": 0, "top": 127}
SEED_COUNT = int(os.environ.get("HABQDLL_SEEDS", "12"))


def seed_cells(seed):
    """DAC and regulator copies (rdac_seed, ldo_seed) with the mismatch draws of seed (0: none)."""
    texts = [(ngspice.ROOT / "spice" / f"{name}.sp").read_text() for name in ("rdac", "ldo")]
    cells = netlist.subcircuits(texts)
    rng = np.random.default_rng(seed)
    scale = 1.0 if seed else 0.0
    dac_lines, _ = mismatch.copies(cells, "rdac", "seed", rng, scale)
    ldo_lines, _ = mismatch.copies(cells, "ldo", "seed", rng, scale)
    return "\n".join(dac_lines + ldo_lines)


def window_levels(log):
    """VREF at each window code from a window run's log."""
    values = dict(re.findall(r"^window_vref (\S+) (\S+)", log, re.M))
    if set(values) != set(WINDOW_CODES):
        raise measure.MeasureError(f"window run gave {', '.join(sorted(values)) or 'nothing'}")
    return {position: float(value) for position, value in values.items()}


def regulator_levels(log):
    values = dict(re.findall(r"^window_vreg (\S+) (\S+)", log, re.M))
    if set(values) != set(WINDOW_CODES):
        raise measure.MeasureError(f"window run gave no VREG at {', '.join(set(WINDOW_CODES) - set(values))}")
    return {position: float(value) for position, value in values.items()}


# VREG as a nodeset as well, for a seed whose regulator operating point fails from the DAC's guesses
# alone (seed 2 at ss, -40 C); only then, so that no other run moves
VREG_START = {"VREG": "0.49"}


def window_run(folder, seed, held=None):
    """VREG at both window ends for a seed: the seed's VREF plus its regulator offset, with the
    regulator input held at held (the nominal VREF) or at the seed's own VREF."""
    try:
        return window_levels_of(folder, seed, held, "")
    except ngspice.SimulationError as error:
        if not ngspice.operating_point_failed(error):
            raise
        print(f"rdac: seed {seed}: an operating point failed, again with VREG preset", file=sys.stderr)
        return window_levels_of(folder, seed, held, nodeset(VREG_START))


def window_levels_of(folder, seed, held, start):
    cells = {"seed.inc": seed_cells(seed), "start.inc": start}
    values = dict(bottom=WINDOW_CODES["bottom"], top=WINDOW_CODES["top"], regulate=0, held_bottom=0.0, held_top=0.0)
    _, cpu = ngspice.run_deck("rdac_window", folder, values, f"window{seed}", cells, minutes=5)
    vref = window_levels((folder / f"window{seed}.log").read_text())
    held = held or vref
    values.update(regulate=1, held_bottom=held["bottom"], held_top=held["top"])
    _, cpu_ldo = ngspice.run_deck("rdac_window", folder, values, f"window{seed}", cells, minutes=5)
    vreg = regulator_levels((folder / f"window{seed}.log").read_text())
    return {position: vref[position] + vreg[position] - held[position] for position in WINDOW_CODES}, cpu + cpu_ldo


def window_figures(nominal, seeds):
    """Nominal window ends in mV and the mismatch figure of their shifts over the seeds."""
    figures = {f"window_{position}_mv": 1e3 * value for position, value in nominal.items()}
    shifts = {position: [1e3 * (seed[position] - nominal[position]) for seed in seeds] for position in nominal}
    figures["window_mismatch_mv"] = max(calibration.figure(values) for values in shifts.values())
    return figures


def main():
    folder = ngspice.workdir("rdac")
    try:
        _, cpu_sweep = ngspice.run_deck("rdac_sweep", folder, {}, "sweep", minutes=10)
        figures = dac_figures(read_points((folder / "sweep.log").read_text()))
        stop = FIRST_STEP + (len(STEP_CODES) - 1) * STEP_SPACING
        state, cpu_op = joint_state(folder, STEP_CODES[0])
        codes = {f"c{index}": code for index, code in enumerate(STEP_CODES)}
        values = dict(codes, first=FIRST_STEP, spacing=STEP_SPACING, tstop=stop)
        _, cpu_step = ngspice.run_deck("rdac_steps", folder, values, "steps", {"start.inc": start_line(state)},
                                       minutes=20)
        cpu_step += cpu_op
        wave = measure.read_wrdata(folder / "steps.txt", ["vref", "vreg"])
        times = step_times(wave, figures["dac_lsb_mv"] * 1e-3)
        nominal, cpu_window = window_run(folder, 0)
        seeds = []
        for seed in range(1, SEED_COUNT + 1):
            ends, cpu = window_run(folder, seed, nominal)
            cpu_window += cpu
            seeds.append(ends)
            print(f"rdac: seed {seed}: window {1e3 * ends['bottom']:.2f} to {1e3 * ends['top']:.2f} mV", file=sys.stderr)
        figures.update(window_figures(nominal, seeds))
        cpu_step += cpu_window
    except (ngspice.SimulationError, measure.MeasureError, calibration.CalibrationError) as error:
        print(f"rdac bench failed: {error}", file=sys.stderr)
        return 1
    print(f"rdac: sweep cpu {cpu_sweep:.1f} s, step cpu {cpu_step:.1f} s", file=sys.stderr)
    for (before, after), settle in zip(zip(STEP_CODES, STEP_CODES[1:]), times):
        print(f"rdac: step {before} to {after} settles in {settle * 1e9:.3f} ns", file=sys.stderr)
    figures["dac_settle_ns"] = 1e9 * max(times)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"rdac_cpu_s = {cpu_sweep + cpu_step:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
