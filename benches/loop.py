#!/usr/bin/env python3
"""Closed-loop settling run of the whole transistor deck with the logic in d_cosim."""

import importlib.util
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from habqdll import calibration, controls, lockcheck, measure, netlist, ngspice, rawfile  # noqa: E402
from benches import cosim  # noqa: E402
from benches import detector  # noqa: E402
from benches import band as bandbench  # noqa: E402
from benches import rdac as rdacbench  # noqa: E402
from benches import model as modelbench  # noqa: E402
from habqdll import model  # noqa: E402
# benches/rtl.py shares the name of the rtl folder, so the build script is loaded by its path
_spec = importlib.util.spec_from_file_location("rtl_build", ROOT / "rtl" / "build.py")
rtlbuild = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(rtlbuild)

FREQUENCY = 3.2e9
PERIOD = 1 / FREQUENCY
QUARTER = PERIOD / 4
UPDATE = 16 * PERIOD
WINDOW = 16
# The closed loop settles up to 3 codes from the model's estimate, toward the preset (code 23
# against 20 at ff with the whole IP's trims), so the preset keeps 4 codes above the least start.
START_CODES = 16
MIN_START_CODES = 12
MAX_UPDATES = 48
# 4 ps moved L to P2 by 0.003 ps, its falling edge by 0.025 ps and the filter output by 0.09 mV against
# 3 ps (open-loop probe, tt, band 1, code 12), and saves 15% of the run; 5 ps moved the falling edge 0.18 ps
STEP = 4e-12
# at ff, -40 C a 4 ps step stops the run with "timestep too small" (cause unrecorded) under d_cosim, at
# 5.4 ns, 12.9 and 14.1 ns in three runs, after the Icarus shim reports "XSPICE time is behind vtime" at
# the CKDIV edges; one 33 ns run went through; 3 ps runs through
STEP_BY_CORNER = {"ff": 3e-12}
PROBE_CYCLES = 6
PROBE_RECORD = 6
START = 3e-9
SETTLE_SPREAD = 0.5e-12
# the held-code run reads each node over the last periods before an update edge, and the drift is the
# change between the last two reads
HELD_UPDATES = 2
HELD_READ = 4
HELD_NODES = ("vreg", "vref", "xdac.t16", "xdac.w", "xdac.rt", "xdac.t0", "xdac.t8", "xldo.nt", "xldo.pg",
              "xldo.dec", "xrx.vddp", "xrx.dxp", "xrx.trip", "flp", "fln")
CENTRE_TRIM = 64
HTRIM = 16
DTRIM = 16

# the logic's LOCK, delayed so that the update that raised it is in the record when the run stops
STOP_DELAY = 2e-9
STOPPED = re.compile(r"(?m)^.*(?:condition met: stop|pause requested|(?:tran )?simulation interrupted).*$")

PORTS = (["CKIN_P", "CKIN_N", "CKOUT", "RSTB", "CKDIV", "CMP", "S45", "S135"]
         + [f"SB{k}" for k in range(17)] + [f"FB{k}" for k in range(9)]
         + ["LDO_EN", "BT1", "BT2", "BT3"] + [f"T{k}" for k in range(7)] + ["TMODE"]
         + [f"LS{k}" for k in range(3)] + [f"RS{k}" for k in range(3)] + ["DM"]
         + [f"HT{k}" for k in range(5)] + [f"DT{k}" for k in range(5)]
         + [f"PA{k}" for k in range(4)] + [f"PAB{k}" for k in range(4)]
         + [f"PB{k}" for k in range(4)] + [f"PBB{k}" for k in range(4)]
         + [f"W{k}" for k in range(16)] + [f"WB{k}" for k in range(16)] + ["SUPPLY", "0"])

# the comparator's inputs are the detector filter's outputs (FLP, FLN)
WAVE_VECTORS = {"l": "v(xdut.l)", "p2": "v(xdut.p2)", "vreg": "v(xdut.vreg)", "ckdiv": "v(CKDIV)", "ivdd": "i(vdd)",
                **{f"dac{k}": f"v(DAC{k})" for k in range(7)}, **{f"p{k}": f"v(xdut.p{k})" for k in range(8)},
                "lb": "v(xdut.lb)", "lock": "v(LOCK)", "ckin_p": "v(CKIN_P)", "ckin_n": "v(CKIN_N)",
                "piout": "v(xdut.piout)", "ckout": "v(CKOUT)", "cmp": "v(CMP)", "flp": "v(xdut.flp)",
                "fln": "v(xdut.fln)"}
WAVES = tuple(WAVE_VECTORS)

# supply ripple after lock at the slow corner: 30 mV pk-pk at 100 MHz on VDD, interpolator at code 0
RIPPLE_CORNERS = ("ss",)
RIPPLE_AMPLITUDE = 15e-3
RIPPLE_HZ = 100e6
# the regulator answers the ripple within about 1 ns (its fitted natural frequency is near 0.8 GHz at ss)
RIPPLE_SETTLE = 5e-9
RIPPLE_PERIODS = 3
TLOCK = re.compile(r"(?m)^habqdll_tlock\s+([-+0-9.eE]+)\s*$")


def top_instance(ripple=False, period=PERIOD):
    """The habqdll instance with its input clock, supply, reset and output load.

    The supply node is not named VDD: with the 113 nodes of this instance ngspice turned a node
    named like the parameter vdd into a node named {vdd}, which left the whole IP unpowered.
    """
    rows = [" ".join(PORTS[start:start + 12]) for start in range(0, len(PORTS), 12)]
    lines = ["xdut " + rows[0]] + ["+ " + row for row in rows[1:]] + ["+ habqdll"]
    half, edge = period / 2, 25e-12
    lines += [
        "vdd SUPPLY vrip {vdd}",
        # the ripple source stays at 0 V until the run has locked; the control block then starts it
        f"vripple vrip 0 sin(0 0 {RIPPLE_HZ:g} 0)" if ripple else "vripple vrip 0 0",
        f"vckp srcp 0 pulse(0.3 0.6 0 {edge:g} {edge:g} {half - edge:g} {period:g})",
        f"vckn srcn 0 pulse(0.6 0.3 0 {edge:g} {edge:g} {half - edge:g} {period:g})",
        "rckp srcp CKIN_P 50",
        "rckn srcn CKIN_N 50",
        "cload CKOUT 0 20f",
    ]
    # every testbench net carries the wire estimate; bare bridge inputs stopped ff, -40 C runs with
    # "timestep too small" at a 4 ps step
    lines += [f"cw_{name.lower()} {name} 0 {{cwire}}" for name in PORTS if name not in ("SUPPLY", "0", "CKOUT")]
    return lines


def static_controls(levels):
    """Sources that hold the logic's outputs, for runs without the logic."""
    return [f"vc_{name.lower()} {name} 0 {'{vdd}' if value else 0}" for name, value in levels.items()]


def supply_draw(cells, cell, supply, prefix):
    """The elements of a cell (flattened) on one of its nets, as (ngspice current vector, sign), where the
    sign makes the current the one the element draws from the net. A transistor counts by its drain
    and source, and a resistor or capacitor by its two nodes."""
    cells = {name.lower(): body for name, body in cells.items()}
    if cell.lower() not in cells:
        raise netlist.NetlistError(f"no subcircuit {cell}")
    supply = supply.lower()
    found = []

    def walk(name, nets, path):
        _, body = cells[name]
        for line in body:
            words = line.split()
            what = netlist.kind(line)
            element = f"{prefix}{path}{words[0].lower()}"
            if what == "transistor":
                drain, _, source = (nets.get(net.lower(), path + net.lower()) for net in words[1:4])
                sign = (drain == supply) - (source == supply)
                if sign:
                    found.append((f"@n.{element}[ids]", sign))
            elif what in ("resistor", "capacitor", "wire"):
                first, second = (nets.get(net.lower(), path + net.lower()) for net in words[1:3])
                sign = (first == supply) - (second == supply)
                if sign:
                    found.append((f"@{words[0][0].lower()}.{element}[i]", sign))
            elif what == "instance":
                words = [word for word in words if "=" not in word]
                child = words[-1].lower()
                if child not in cells:
                    raise netlist.NetlistError(f"{name} uses undefined subcircuit {child}")
                pins = [nets.get(net.lower(), path + net.lower()) for net in words[1:-1]]
                if len(pins) != len(cells[child][0]):
                    raise netlist.NetlistError(f"{words[0]} has {len(pins)} pins, {child} has {len(cells[child][0])} ports")
                walk(child, {port.lower(): pin for port, pin in zip(cells[child][0], pins)},
                     path + words[0].lower() + ".")

    walk(cell.lower(), {port.lower(): port.lower() for port in cells[cell.lower()][0]}, "")
    if not found:
        raise netlist.NetlistError(f"no element of {cell} draws from {supply}")
    return found


def period_mean(t, value, period, count):
    """Time average of a waveform over its last count periods, on the run's own time points."""
    t, value = np.asarray(t, float), np.asarray(value, float)
    if t.size < 2 or not np.all(np.isfinite(value)):
        raise measure.MeasureError("fewer than two samples, or a sample that is not finite")
    return detector.window_mean(t, value, t[-1] - count * period, t[-1])


def operating_point(folder, code, load_ohms):
    """DAC and regulator at a code from operating points of their own, named as in the deck."""
    state, cpu = rdacbench.joint_state(folder, code, load_ohms)
    return {"xdut." + node.lower(): value for node, value in state.items()}, cpu


def ic_lines(values, width=16):
    items = sorted(values.items())
    return [".ic " + " ".join(f"v({node})={value:.7g}" for node, value in items[start:start + width])
            for start in range(0, len(items), width)]


def probe_start(folder, code, band, vdd, frequency=FREQUENCY):
    """Initial conditions of the open-loop probe, which starts with uic.

    ngspice 45 does not start the charges of OSDI devices from the initial conditions, so a uic start
    kicks every node in the first step. The probe only has to settle its line, and its last point
    gives every other run its start. DAC and regulator come from operating points of their own with
    the band's running line as a resistor, the line from complementary rails, the receiver's VDD-side
    bias near its trip point and the detector filter at its common mode.
    """
    values, cpu = operating_point(folder, code, bandbench.line_load(band, frequency))
    vreg = values["xdut.vreg"]
    values.update({f"xdut.{net.lower()}": value for net, value in bandbench.tap_start(vreg).items()})
    values.update({"xdut.ck": 0.0, "xdut.ckb": vreg, "xdut.xrx.vddp": vdd})
    values.update({f"xdut.xrx.{node}": vdd / 2 for node in ("dxp", "dxn", "dyp", "dyn")})
    filter_nodes = ("mxp", "mxn", "flp", "fln", "xlpf.mp", "xlpf.mn", "xlpf.m2p", "xlpf.m2n")
    values.update({f"xdut.{node}": vreg / 2 for node in filter_nodes})
    return values, cpu


def regulator_output(cells):
    """The regulator's elements on VREG. Less their sum, the current is the deck's VREG load.

    The drain currents of the devices that draw from VREG summed 10 to 20% above this in the held
    runs (2.6% above a 0 V source in a test of two inverters), while at DC the regulator's side agrees
    with a 0 V source exactly, so the load is read on the regulator and its decoupling.
    """
    return supply_draw(cells, "ldo", "VREG", "xdut.xldo.")


def deck_cells():
    return netlist.subcircuits((ngspice.ROOT / "spice" / f"{name}.sp").read_text()
                               for name in ngspice.LEAVES + ngspice.LEVELS
                               if (ngspice.ROOT / "spice" / f"{name}.sp").exists())


def max_step():
    return STEP_BY_CORNER.get(ngspice.corner()["name"], STEP)


def probe(folder, band, code, vdd, trims):
    """Open-loop 90-degree delay at one band and code, every block as transistors, with the VREG
    currents of the deck and its last point.

    The run ends a whole number of periods after time 0, so that its last point has the clock phase
    with which every run starts. The receiver's supply filter has not settled by then, so its value
    comes from the input pair's mean current (through its load resistors) in the filter resistor.
    """
    name = f"probe_b{band}_c{code}"
    step = max_step()
    start, cpu_preset = probe_start(folder, code, band, vdd)
    stop = math.ceil((START + PROBE_CYCLES * PERIOD) / PERIOD - 1e-6) * PERIOD
    levels = controls.reset_state(code, band, trim=trims["trim"], htrim=HTRIM, dtrim=DTRIM)
    cells = deck_cells()
    output = regulator_output(cells)
    pair = [f"@r.xdut.xrx.{name}[i]" for name in ("rloadp", "rloadn")]
    extra = [vector for vector, _ in output] + pair + ["@r.xdut.xrx.rfilt[i]"]
    lines = ["habqdll open-loop probe", *ngspice.header(None), *static_controls(levels), *top_instance(),
             "vrst RSTB 0 0", *ic_lines(start), ".options method=trap noinit rshunt=1e10",
             ".control", "save all " + " ".join(extra),
             f"tran {step:g} {stop:g} {stop - PROBE_RECORD * PERIOD:g} {step:g} uic",
             "set filetype=binary", f"write {name}.raw", "echo habqdll_done", ".endc", ".end"]
    _, cpu = ngspice.run("\n".join(lines), folder, name, minutes=20)
    raw = rawfile.read(folder / f"{name}.raw")
    missing = [vector for vector in ["time", "v(xdut.l)", "v(xdut.p2)", "v(xdut.vreg)", "v(xdut.xrx.vddp)"] + extra
               if vector not in raw]
    if missing:
        raise measure.MeasureError(f"{name}: no vector {', '.join(missing[:4])}")
    t = raw["time"]
    if abs(t[-1] - stop) > 1e-15:
        raise measure.MeasureError(f"{name}: ended at {t[-1] * 1e9:.4f} ns, not {stop * 1e9:.4f} ns")
    vreg = raw["v(xdut.vreg)"]
    delay, spread = measure.settled_delay(t, raw["v(xdut.l)"], raw["v(xdut.p2)"], float(np.median(vreg)) / 2,
                                          count=4, period=PERIOD)
    if spread > SETTLE_SPREAD:
        raise measure.MeasureError(f"{name}: delay moves by {spread * 1e12:.2f} ps over 4 cycles")
    load = -sum(sign * period_mean(t, raw[vector], PERIOD, 4) for vector, sign in output)
    current = sum(period_mean(t, raw[vector], PERIOD, 4) for vector in pair)
    supply = period_mean(t, vreg, PERIOD, 4)
    if not load > 0 or not current > 0:
        raise measure.MeasureError(f"{name}: VREG load of {load * 1e3:.3f} mA, receiver pair {current * 1e3:.3f} mA")
    ohms = float(np.median((vdd - raw["v(xdut.xrx.vddp)"]) / raw["@r.xdut.xrx.rfilt[i]"]))
    last = {node[2:-1]: float(values[-1]) for node, values in raw.items()
            if node.startswith("v(xdut.") and "#" not in node}
    last["xdut.xrx.vddp"] = vdd - ohms * current
    print(f"probe band {band} code {code}: {delay * 1e12:.2f} ps, VREG {supply:.4f} V, load {load * 1e3:.3f} mA, "
          f"{cpu_preset + cpu:.0f} s", file=sys.stderr)
    return {"delay": delay, "vreg": supply, "load_ohms": supply / load, "last": last, "cpu": cpu_preset + cpu}


def start_code(estimate, offset=START_CODES):
    """The preset, offset codes above the lock estimate, or below it where that leaves the DAC."""
    code = int(round(estimate))
    preset_code = code + offset if code + offset <= 127 else code - offset
    if not 0 <= preset_code <= 127:
        raise measure.MeasureError(f"no preset {offset} codes from code {code}")
    return preset_code


def lock_estimate(folder, vdd, params, details, trims):
    """Band and lock code from the fitted model, corrected by one open-loop probe of the whole deck.

    The model's line runs carry the line's loads but not the rest of the IP, and at ff they placed the
    lock about 5 codes from the whole deck's, so one probe at the model's code sets the preset.
    """
    band = details["lock_band"]
    code = int(min(max(round(details["lock_code"]), 0), 127))
    result = probe(folder, band, code, vdd, trims)
    gain = params.gain_s_per_code(band, code, FREQUENCY)
    estimate = code + (result["delay"] - QUARTER) / gain
    if not 0 <= estimate <= 127:
        raise measure.MeasureError(f"the probe at band {band} code {code} ({result['delay'] * 1e12:.2f} ps) puts "
                                   f"the lock at code {estimate:.1f}, outside the DAC")
    vreg = result["vreg"] + params.vreg(band, int(round(estimate)), FREQUENCY) - params.vreg(band, code, FREQUENCY)
    return {"band": band, "code": int(round(estimate)), "preset": start_code(estimate), "gain": gain,
            "vreg": vreg, "cpu": result["cpu"], "model_code": details["lock_code"], "probe": result}


def start_state(folder, code, probed):
    """Node voltages that start a run at a code, forced during its operating point.

    Every node of the IP starts at the probe's last point, which has the clock phase of time 0. DAC
    and regulator, whose filters take microseconds, come from operating points at the code, the
    regulator with a resistor that draws the deck's VREG current at the probe's VREG.
    """
    values = dict(probed["last"])
    state, cpu = operating_point(folder, code, probed["load_ohms"])
    values.update(state)
    return values, cpu


def held_deck(code, band, trim, start, stop, currents):
    """The whole deck with the logic's outputs held by sources at their reset levels, started (forced
    during the operating point) from a run's start. It records every node of the IP and the current
    vectors from the first read."""
    levels = controls.reset_state(code, band, trim=trim, htrim=HTRIM, dtrim=DTRIM)
    step = max_step()
    vectors = sorted(f"v({node})" for node in start) + list(currents)
    rows = [" ".join(vectors[index:index + 8]) for index in range(0, len(vectors), 8)]
    lines = ["habqdll held code", *ngspice.header(None), *static_controls(levels), *top_instance(),
             "vrst RSTB 0 0", *ic_lines(start), ".options method=trap noinit rshunt=1e10", ".control",
             *(f"save {row}" for row in rows), f"tran {step:g} {stop:g} {UPDATE - HELD_READ * PERIOD:g} {step:g}",
             "set filetype=binary", "write held.raw", "echo habqdll_done", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def update_reads(t, value, count, periods=HELD_READ, update=UPDATE):
    """Mean of a waveform over the last periods before each of the first count update edges after time 0."""
    t, value = np.asarray(t, float), np.asarray(value, float)
    if t.size < 2 or t.size != value.size or not np.all(np.isfinite(value)):
        raise measure.MeasureError("held run: no finite record")
    if t[0] > update - periods * PERIOD + 1e-15 or t[-1] < count * update - 1e-15:
        raise measure.MeasureError(f"held run: record of {t[0] * 1e9:.3f} to {t[-1] * 1e9:.3f} ns, "
                                   f"{count} updates needed")
    return np.array([period_mean(t[t <= k * update + 1e-15], value[t <= k * update + 1e-15], PERIOD, periods)
                     for k in range(1, count + 1)])


def held_figures(t, waves, count=HELD_UPDATES):
    """Each node's change from the second-last to the last update read, and the node other than VREG
    whose change is largest."""
    drift = {}
    for node, value in waves.items():
        reads = update_reads(t, value, count)
        drift[node] = float(reads[-1] - reads[-2])
    if "vreg" not in drift or len(drift) < 2:
        raise measure.MeasureError("held run: VREG and at least one other node are needed")
    slowest = max((node for node in drift if node != "vreg"), key=lambda node: abs(drift[node]))
    return drift, slowest


def held_run(folder, code, band, trim, start):
    """The start of a run with its code held: drift per update of VREG and of its slowest node, and the
    last point, which then starts the loop.

    VREG is read over the last periods before each update edge, after the regulator has answered
    the difference between the load at the probe's code and at this one.
    """
    stop = HELD_UPDATES * UPDATE
    output = regulator_output(deck_cells())
    _, cpu = ngspice.run(held_deck(code, band, trim, start, stop, [vector for vector, _ in output]), folder, "held",
                         minutes=20)
    raw = rawfile.read(folder / "held.raw")
    missing = [f"v({node})" for node in start if f"v({node})" not in raw]
    missing += [vector for vector in ["time"] + [vector for vector, _ in output] if vector not in raw]
    if missing:
        raise measure.MeasureError(f"held run: no vector {', '.join(missing[:4])}")
    t = raw["time"]
    if abs(t[-1] - stop) > 1e-15:
        raise measure.MeasureError(f"held run: ended at {t[-1] * 1e9:.4f} ns, not {stop * 1e9:.4f} ns")
    waves = {node: raw[f"v(xdut.{node})"] for node in HELD_NODES}
    drift, slowest = held_figures(t, waves)
    load = -update_reads(t, sum(sign * raw[vector] for vector, sign in output), HELD_UPDATES)[-1]
    last = {node: float(raw[f"v({node})"][-1]) for node in start}
    return {"drift": drift, "slowest": slowest, "load": load,
            "reads": update_reads(t, waves["vreg"], HELD_UPDATES), "start": start["xdut.vreg"], "last": last, "cpu": cpu}


def update_errors(run):
    """Mean 90-degree tap error over the cycles of each update after the release, in s."""
    updates = run["updates"][run["updates"] > START]
    cycles, errors = run["cycles"], run["errors"]
    means = []
    for start, stop in zip(updates[:-1], updates[1:]):
        inside = (cycles >= start) & (cycles < stop)
        if not np.any(inside):
            raise measure.MeasureError(f"no tap edge between updates at {start * 1e9:.2f} and {stop * 1e9:.2f} ns")
        means.append(float(np.mean(errors[inside])))
    return np.array(means)


def model_comparison(params, found, threshold_mv, path, vdd, until):
    """Largest difference between the transistor and model phase trajectories while settling, in percent
    of the initial error, with both trajectories per update from the same preset.

    threshold_mv is the comparator's threshold at the run's trim (the detector run's table[trim]). The
    logic's first edge after the release takes the decision that the comparator's latch has held since
    the start of the run, not one on the preset's filter output, so the model takes the same decision
    (v(CMP) at that edge) before its first update. The model's line is moved onto the probe of the whole
    deck at the probe's code (lock_estimate), so that the model's lock lies at the bench's estimate.
    """
    run = trajectory(path, vdd, until)
    transistor = update_errors(run)
    first = run["updates"][run["updates"] > START][0]
    held = int(lockcheck.sample(run["t"], run["wave"]["cmp"], [first])[0] > vdd / 2)
    probed = found["probe"]
    code = int(min(max(round(found["model_code"]), 0), 127))
    offset = probed["delay"] - params.delay_at_code(found["band"], code, FREQUENCY)
    print(f"model comparison: held decision {held} at {first * 1e9:.3f} ns, line moved by {offset * 1e12:+.3f} ps "
          f"(probe at code {code}), comparator threshold {threshold_mv:.2f} mV", file=sys.stderr)
    record = model.trajectory(params, found["preset"], found["band"], FREQUENCY, threshold_mv, transistor.size,
                              held_cmp=held, line_offset_s=offset)
    predicted = np.array([np.mean(errors) for errors in np.reshape(record["cycle_errors_ps"], (-1, 16))]) * 1e-12
    count = min(transistor.size, predicted.size)
    before = (run["cycles"] > START - 5 * PERIOD) & (run["cycles"] < START)
    initial = float(np.mean(run["errors"][before]))
    error = model.model_error_pct(transistor[:count], predicted[:count], initial)
    return error, transistor[:count], predicted[:count], record


def stop_lines():
    """A copy of the logic's LOCK, delayed by STOP_DELAY, that ends the run."""
    return [f".model stop_delay d_buffer rise_delay={STOP_DELAY:g} fall_delay=1p input_load=1e-15",
            "Astop logic_lock stop_late stop_delay",
            ".model stop_dac dac_bridge out_low=0 out_high={vdd} out_undef=0 input_load=1e-15"
            f" t_rise={cosim.EDGE:g} t_fall={cosim.EDGE:g}",
            "Astop_out [stop_late] [LOCK_LATE] stop_dac"]


def ripple_lines():
    """Control lines that start the VDD ripple where the run locked and stop after the jitter window."""
    length = RIPPLE_SETTLE + RIPPLE_PERIODS / RIPPLE_HZ + 2 * PERIOD
    return ["let tlock = time[length(time) - 1]",
            "echo habqdll_tlock $&tlock",
            f"let tend = tlock + {length:g}",
            f"alter @vripple[sin] = [ 0 {RIPPLE_AMPLITUDE:g} {RIPPLE_HZ:g} $&tlock ]",
            "delete all",
            "stop when time > $&tend",
            "resume"]


def loop_deck(vvp, initial, stop, vdd, reset_bits, ripple=False, base=None):
    """The closed-loop deck, which starts from its initial conditions forced during an operating point."""
    release = f"{START:g}"
    step = max_step()
    lines = ["habqdll closed loop", *ngspice.header(None),
             *cosim.logic_lines(vvp, "logic", base=base, reset_bits=reset_bits),
             *top_instance(ripple),
             *stop_lines(),
             f"vrst rstsrc 0 pwl(0 0 {release} 0 {START + 20e-12:g} {{vdd}})", "rrst rstsrc RST_N 1k",
             "rrstb RST_N RSTB 1k", "cw_rst_n RST_N 0 {cwire}", "cw_lock_late LOCK_LATE 0 {cwire}", *initial, ".options method=trap rshunt=1e10",
             ".control", f"stop when v(LOCK_LATE) > {vdd / 2:.4g}",
             f"tran {step:g} {stop:g} 0 {step:g}", *(ripple_lines() if ripple else []),
             "set wr_singlescale",
             "wrdata waves.txt " + " ".join(WAVE_VECTORS.values()),
             "echo habqdll_done", ".endc", ".end"]
    return "\n".join(lines) + "\n"


LOCK_STOP = re.compile(r"(?im)condition met: stop\s+when v\(lock_late\)")
# d_cosim cannot take Icarus back in time: when ngspice rejects a time point after the logic has seen
# it, the shim prints this line and Icarus stays at the later time. Inside the reset the logic's
# outputs hold their reset values whatever its time, so a reversal there changes nothing the analog
# side sees; any other reversal, or one whose times do not parse, still fails the run.
REVERSAL = re.compile(r"(?m)^Error: time reversal \((\S+)->(\S+)\) in Icarus Shim VPI!\s*$")


def reset_reversals(text):
    """The log without the d_cosim time reversals that lie wholly before the release, and their count."""
    count = 0

    def inside(match):
        nonlocal count
        try:
            times = [float(match.group(1)), float(match.group(2))]
        except ValueError:
            return match.group(0)
        if max(times) >= START or min(times) < 0:
            return match.group(0)
        count += 1
        return ""

    return REVERSAL.sub(inside, text), count


def run_to_lock(text, folder, minutes=85):
    """Run the loop deck, which stops itself once LOCK has held.

    Returns (stopped at lock, the time of that stop or None, CPU seconds). A deck with the ripple
    run goes on after the stop and prints the time at which it resumed. The run is bounded by its
    count of updates, and minutes only guards against a hung simulator, within the bench's 90
    minutes in signoff/habqdll.toml: on a loaded machine a corner took over 40 minutes of wall time.
    """
    started = os.times()
    stopped = False
    try:
        ngspice.run(text, folder, "loop", minutes=minutes)
    except ngspice.SimulationError:
        log = folder / "loop.log"
        text = log.read_text() if log.exists() else ""
        cleaned, reversals = reset_reversals(text)
        if "condition met: stop" in text:
            # the stops are the only interruptions allowed; any other error still fails the run
            cleaned = STOPPED.sub("", cleaned)
        elif not reversals:
            raise
        ngspice.check(cleaned, "loop", 0)
        stopped = bool(LOCK_STOP.search(text))
        if reversals:
            print(f"loop: {reversals} d_cosim time reversal(s) inside the reset, before {START * 1e9:g} ns, "
                  "where the logic's outputs hold their reset values", file=sys.stderr)
    ended = os.times()
    log = (folder / "loop.log").read_text()
    found = TLOCK.findall(log)
    tlock = float(found[-1]) if found and stopped else None
    return stopped, tlock, (ended.children_user - started.children_user) + (ended.children_system - started.children_system)


def read_waves(path):
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != len(WAVES) + 1:
        raise measure.MeasureError(f"{path}: {data.shape[1]} columns, {len(WAVES) + 1} expected")
    return data


def trajectory(path, vdd, until=None):
    """Waves of a loop run, the code at each CKDIV rising edge and the 90-degree tap error of each cycle.

    until cuts the record where the run stopped at lock, before a ripple run that follows it.
    """
    data = read_waves(path)
    if until is not None:
        data = data[data[:, 0] <= until]
    t = data[:, 0]
    wave = {name: data[:, k + 1] for k, name in enumerate(WAVES)}
    vreg = float(np.median(wave["vreg"]))
    updates = measure.crossings(t, wave["ckdiv"], vdd / 2, "rise")
    updates = updates[updates + 1e-9 < t[-1]]
    bits = [lockcheck.sample(t, wave[f"dac{k}"], updates + 1e-9) for k in range(7)]
    codes = lockcheck.bits_to_codes(bits, vdd / 2)
    cycles, errors = lockcheck.tap_errors(t, wave["l"], wave["p2"], vreg / 2, PERIOD)
    return {"t": t, "wave": wave, "vreg": vreg, "updates": updates, "codes": codes,
            "cycles": cycles, "errors": errors}


def analyse(path, vdd, until=None):
    run = trajectory(path, vdd, until)
    t, wave, vreg, updates, cycles, errors = (run[key] for key in ("t", "wave", "vreg", "updates",
                                                                    "cycles", "errors"))
    after = cycles >= START
    figures = lockcheck.lock_figures(updates, run["codes"], cycles[after], errors[after], WINDOW)
    figures["settled_at"] -= START
    figures["median_distance"] = lockcheck.code_median_distance(run["codes"], WINDOW)
    window = t >= updates[-WINDOW]
    integrate = getattr(np, "trapezoid", None) or np.trapz
    current = -integrate(wave["ivdd"][window], t[window]) / (t[window][-1] - t[window][0])
    figures["power_mw"] = 1e3 * current * vdd
    before = (cycles > START - 5 * PERIOD) & (cycles < START)
    if not np.any(before):
        raise measure.MeasureError("no tap edge before the loop is released")
    figures["initial_error"] = float(np.mean(errors[before]))
    figures["codes"] = run["codes"]
    figures["lock_seen"] = int(np.max(wave["lock"][window]) > vdd / 2)
    # the mixer nulls the mean of both edges of both rails, while the row is read on rising edges of L and P2
    _, fall = lockcheck.tap_errors(t[window], wave["l"][window], wave["p2"][window], vreg / 2, PERIOD, edge="fall")
    _, complement = lockcheck.tap_errors(t[window], wave["lb"][window], wave["p6"][window], vreg / 2, PERIOD)
    figures["tap_error_fall"] = float(np.mean(fall))
    figures["tap_error_complement"] = float(np.mean(complement))
    taps = [wave[f"p{k}"][window] for k in range(8)]
    for edge in ("rise", "fall"):
        figures[f"spacing_{edge}"] = lockcheck.tap_spacings(t[window], taps, vreg / 2, PERIOD, edge)
    return figures


def supply_jitter(path, vdd, tlock):
    """Peak-to-peak edge jitter at the interpolator output and at CKOUT over the ripple window."""
    data = read_waves(path)
    wave = {name: data[:, k + 1] for k, name in enumerate(WAVES)}
    t = data[:, 0]
    start = tlock + RIPPLE_SETTLE
    stop = start + RIPPLE_PERIODS / RIPPLE_HZ
    if t[-1] < stop:
        raise measure.MeasureError(f"the ripple run ended at {t[-1] * 1e9:.1f} ns, before {stop * 1e9:.1f} ns")
    reference = wave["ckin_p"] - wave["ckin_n"]
    edges = int(RIPPLE_PERIODS / RIPPLE_HZ / PERIOD) - 1
    window = (t > start) & (t < stop)
    piout = wave["piout"][window]
    level = 0.5 * (np.max(piout) + np.min(piout))
    at_pi = lockcheck.edge_jitter(t, reference, wave["piout"], 0.0, level, start, stop, PERIOD, edges)
    at_out = lockcheck.edge_jitter(t, reference, wave["ckout"], 0.0, vdd / 2, start, stop, PERIOD, edges)
    return at_pi, at_out


def detector_start(folder, vreg, line_gain):
    """The nominal detector's calibration, and both sets of seeds started in a process of their own.

    The detector's timing offset moves with its supply (at tt the null moved from +0.26 ps at
    0.497 V to +2.74 ps at 0.430 V), so it is calibrated at the VREG where the loop locks, with its
    slopes read along the line's own supply path (line_gain in ps per mV). The loop run needs the
    nominal trim alone, so the seeds run beside it.
    """
    state = detector.nominal_stage(folder, vreg, line_gain=line_gain)
    return state, detector.start_seeds(state, detector.SEEDS + detector.SECOND_SEEDS)


def whole_ip_trims(started, state):
    """The nominal detector's offset and swap trims from the whole IP's calibration runs at the lock
    estimate (started by detector_top.start_calibration), with the nominal comparator's threshold
    table of the detector bench, the runs and their CPU."""
    from benches import detector_top

    runs, codes, cpu = started.result(detector_top.calibration_result)
    _, code = detector_top.calibration_codes(runs)
    table = calibration.thresholds(state["centre"], state["weights"])
    row = detector_top.calibration_row(runs, codes, code, table, detector_top.PERIOD / 4 * 1e12)
    for (mode, code), run in sorted(runs.items()):
        print(f"loop: whole IP {mode} at code {code}: delay {run['delay_ps']:.3f} ps, level {run['level_mv']:+.3f} mV",
              file=sys.stderr)
    return row, runs, cpu


def whole_ip_model(params, runs):
    """The loop's model with its detector's nulls and test-mode terms taken from the whole IP's
    calibration runs, as the committed fits take them (benches/model.py whole_ip_front)."""
    terms = modelbench.whole_ip_terms(runs, params.detector_gain_v_per_s, params.detector_vreg_v)
    codes = terms["codes"]
    source = (f"measured: whole IP open-loop at {params.corner} in the loop bench, normal and swapped at codes "
              f"{codes[0]} and {codes[1]}, both test-mode configurations at code {terms['code']}, with the "
              "detector's gain")
    names = dict(zip(modelbench.DETECTOR_NULL_FIELDS, ("timing_offset", "offset", "feedthrough", "tmode_offset")))
    values = {field: terms[key] for field, key in names.items()}
    sources = dict(params.sources) | {field: source for field in names}
    print(f"loop: model detector from the whole IP: nulls {terms['null_normal_ps']:+.3f} ps normal, "
          f"{terms['null_swapped_ps']:+.3f} ps swapped, offset-trimmed {terms['trimmed_ps']:+.3f} ps; fitted "
          f"{params.timing_offset_s * 1e12:+.3f} ps and {params.detector_offset_v * 1e3:+.3f} mV became "
          f"{values['timing_offset_s'] * 1e12:+.3f} ps and {values['detector_offset_v'] * 1e3:+.3f} mV",
          file=sys.stderr)
    return model.Params(**{**params.__dict__, **values, "sources": sources}).check(), terms


def main():
    point = ngspice.corner()
    vdd = point["vdd"]
    # HABQDLL_LOOP_TRIM=offset runs with the offset trim alone, to show what the swap trim removes
    use_swap = os.environ.get("HABQDLL_LOOP_TRIM", "swap") != "offset"
    folder = ngspice.workdir("loop" if use_swap else "loop_offset_trim")

    # the loop runs at 3.2 GHz in one band, so its model is fitted for 3.2 GHz alone
    params, details = modelbench.fit_for_corner(ngspice.workdir("loop_model"), lean=True)
    print(modelbench.cache_line("loop", details), file=sys.stderr)
    found = lock_estimate(folder, vdd, params, details, {"trim": CENTRE_TRIM})
    # A nominal calibration that fails leaves the loop at the centre trim, so that lock is still shown.
    # The static error is then not printed, and its row fails as missing, as it does when the seeds fail.
    # The trims are the whole IP's, as the sequencer would find them; the detector bench's nominal
    # calibration serves the seeds and the comparator's threshold table.
    nominal, seeds, top, top_runs, cpu_top = None, None, None, None, 0.0
    try:
        code = int(min(max(found["code"], 0), 127))
        line_gain = -params.tap_s_per_v(found["band"], params.vreg(found["band"], code, FREQUENCY), FREQUENCY) * 1e9
        # the whole IP's calibration runs need nothing of the detector bench, so they run beside it
        from benches import detector_top
        started = detector_top.start_calibration(Path(folder) / "top_trims", found["band"], found["code"], vdd)
        try:
            state, seeds = detector_start(ngspice.workdir("loop_detector"), found["vreg"], line_gain)
        except BaseException:
            started.stop()
            raise
        nominal = state["nominal"]
        top, top_runs, cpu_top = whole_ip_trims(started, state)
        if top["range_end"]:
            raise calibration.CalibrationError("the whole IP's offset or swap search ends at a range end")
        trim = top["trim_code"] if use_swap else top["offset_code"]
        trims = (f"whole IP: offset trim {top['offset_code']}, swap flip {top['swap_code']}; detector bench: "
                 f"offset trim {nominal['offset_code']}, swap flip {nominal['swap_code']}, trim {nominal['trim_code']}")
    except (calibration.CalibrationError, measure.MeasureError, ngspice.SimulationError) as error:
        print(f"loop: detector calibration failed ({error}); the loop runs at the centre trim", file=sys.stderr)
        trim, trims, top = CENTRE_TRIM, "uncalibrated", None
    print(f"model lock code {found['model_code']:.1f}; "
          f"lock near band {found['band']} code {found['code']}, VREG {found['vreg']:.4f} V, "
          f"{found['gain'] * 1e12:.3f} ps a code, preset {found['preset']}, comparator trim {trim} "
          f"({trims})", file=sys.stderr)

    # the seeds' process ends with the bench, whatever stops the loop run
    try:
        start, cpu_start = start_state(folder, found["preset"], found["probe"])
        held = None
        try:
            held = held_run(folder, found["preset"], found["band"], trim, start)
        except (measure.MeasureError, ngspice.SimulationError) as error:
            print(f"loop: the held-code run failed ({error})", file=sys.stderr)
        if held is not None:
            start = held["last"]

        # The logic's outputs start at their reset values: the operating point that starts the run sees
        # the logic's outputs at 0 through plain bridges, which closes every DAC switch (cosim.logic_lines).
        presets = dict(preset_regulator=1, trim=trim, htrim=HTRIM, dtrim=DTRIM, window=WINDOW)
        vvp = rtlbuild.build(folder / "rtl", found["preset"], found["band"], **presets)
        reset_bits = rtlbuild.reset_values(folder / "rtl", found["preset"], found["band"], **presets)
        ripple = point["name"] in RIPPLE_CORNERS
        stop = START + MAX_UPDATES * UPDATE + (RIPPLE_SETTLE + (RIPPLE_PERIODS + 1) / RIPPLE_HZ if ripple else 0.0)
        text = loop_deck(vvp, ic_lines(start), stop, vdd, reset_bits, ripple, base=folder)
        stopped, tlock, cpu = run_to_lock(text, folder)
    except BaseException:
        if seeds is not None:
            seeds.stop()
        raise
    detector_result = None
    if seeds is not None:
        try:
            detector_result = seeds.result(detector.seed_result)
        except ngspice.SimulationError as error:
            print(f"loop: detector seeds failed ({error})", file=sys.stderr)
    figures = analyse(folder / "waves.txt", vdd, tlock if ripple else None)

    try:
        if nominal is None or top_runs is None:
            raise model.ModelError("the comparator's threshold at the run's trim and the whole IP's nulls are "
                                   "unknown without the detector and whole-IP runs")
        compared, _ = whole_ip_model(params, top_runs)
        threshold_mv = float(nominal["table"][trim])
        agreement, measured, predicted, record = model_comparison(compared, found, threshold_mv, folder / "waves.txt",
                                                                  vdd, tlock if ripple else None)
        print("model comparison, error per update in ps, transistors / model: "
              + " ".join(f"{a * 1e12:.2f}/{b * 1e12:.2f}" for a, b in zip(measured, predicted)), file=sys.stderr)
        print(f"model_error_pct = {agreement:.2f}")
    except (model.ModelError, modelbench.BenchError, measure.MeasureError, KeyError, IndexError, ValueError) as error:
        print(f"loop: model comparison failed ({type(error).__name__}: {error}); model_error_pct is not printed",
              file=sys.stderr)

    counts = netlist.count_deck(netlist.included(text, folder))
    simulated = float(np.loadtxt(folder / "waves.txt", ndmin=1, usecols=0)[-1])
    start_codes = abs(found["preset"] - figures["code"])

    print("codes: " + " ".join(str(code) for code in figures["codes"]), file=sys.stderr)
    print(f"locked = {int(figures['locked'] and stopped and figures['lock_seen'])}")
    print(f"stopped_at_lock = {int(stopped)}")
    print(f"calibrated = {int(detector_result is not None)}")
    if detector_result is not None:
        residuals = detector.report(detector_result, prefix="loop")
        ends = sum(row["range_end"] for row in detector_result["seeds"].values())
        print(f"calibration_range_ends = {ends}")
        if top is None:
            print("loop: the whole IP gave no trim, so the static error is not printed", file=sys.stderr)
        elif detector_result["check"] == 1:
            for name, suffix in (("first", ""), ("second", "_second")):
                if residuals.get(name) is not None:
                    print(f"static_error{suffix}_ps = {abs(figures['tap_error']) * 1e12 + residuals[name]:.3f}")
        else:
            print("loop: the seed run at its computed trim disagrees with its calibration, so the static "
                  "error is not printed", file=sys.stderr)
    print(f"tap_error_ps = {figures['tap_error'] * 1e12:.3f}")
    print(f"tap_error_worst_ps = {figures['tap_error_worst'] * 1e12:.3f}")
    print(f"tap_error_fall_ps = {figures['tap_error_fall'] * 1e12:.3f}")
    print(f"tap_error_complement_ps = {figures['tap_error_complement'] * 1e12:.3f}")
    print(f"initial_error_ps = {figures['initial_error'] * 1e12:.3f}")
    print(f"start_codes = {start_codes}")
    print(f"settling_ns = {figures['settled_at'] * 1e9:.2f}")
    print(f"lock_band = {found['band']}")
    print(f"lock_code = {figures['code']}")
    print(f"comparator_trim = {trim}")
    if top is not None:
        print(f"whole_ip_offset_trim = {top['offset_code']}")
        print(f"whole_ip_swap_flip = {top['swap_code']}")
        print(f"whole_ip_residual_ps = {top['residual_ps']:.3f}")
        print(f"cpu_whole_ip_trims_s = {cpu_top:.1f}")
    print(f"line_gain_ps_per_code = {found['gain'] * 1e12:.4f}")
    print(f"code_spread_lsb = {figures['code_spread']}")
    print(f"code_median_distance_lsb = {figures['median_distance']:.1f}")
    if held is not None:
        code = found["preset"]
        lsb = abs(params.vreg(found["band"], code + (1 if code < 127 else -1), FREQUENCY)
                  - params.vreg(found["band"], code, FREQUENCY))
        drift, slowest = held["drift"], held["slowest"]
        print(f"held code {code}: VREG {held['start'] * 1e3:.3f} mV at the start and "
              + ", ".join(f"{value * 1e3:.3f}" for value in held["reads"]) + " mV at the update edges, "
              f"load {held['load'] * 1e3:.3f} mA against "
              f"{found['probe']['vreg'] / found['probe']['load_ohms'] * 1e3:.3f} mA at the probe's code; "
              f"slowest node {slowest}, {drift[slowest] * 1e3:+.4f} mV an update",
              file=sys.stderr)
        print(f"preset_drift_mv_per_update = {drift['vreg'] * 1e3:.4f}")
        print(f"preset_drift_lsb_per_update = {drift['vreg'] / lsb:.4f}")
    for edge in ("rise", "fall"):
        spacings = np.array(figures[f"spacing_{edge}"])
        print(f"tap spacing, {edge}: " + " ".join(f"{value * 1e12:.2f}" for value in spacings) + " ps",
              file=sys.stderr)
        print(f"spacing_worst_{edge}_ps = {np.max(np.abs(spacings - PERIOD / 8)) * 1e12:.3f}")
    if ripple:
        if tlock is None:
            print("loop: the run did not lock, so the ripple run did not start", file=sys.stderr)
        else:
            at_pi, at_out = supply_jitter(folder / "waves.txt", vdd, tlock)
            print(f"supply_dj_ps = {at_pi * 1e12:.3f}")
            print(f"supply_dj_ckout_ps = {at_out * 1e12:.3f}")
    print(f"power_mw = {figures['power_mw']:.3f}")
    print(f"cpu_s = {cpu:.1f}")
    print(f"cpu_s_per_ns = {cpu / (simulated * 1e9):.2f}")
    print(f"cpu_probe_s = {found['cpu']:.1f}")
    print(f"cpu_held_s = {cpu_start + (held['cpu'] if held is not None else 0.0):.1f}")
    print(f"cpu_model_fit_s = {sum(details['cpu'].values()):.1f}")
    print(f"simulated_ns = {simulated * 1e9:.1f}")
    print(f"transistors = {counts['transistor']}")
    print(f"passives = {counts['resistor'] + counts['capacitor']}")
    failed = []
    if start_codes < MIN_START_CODES:
        failed.append(f"the run started {start_codes} codes from lock, fewer than {MIN_START_CODES}")
    if not stopped:
        failed.append(f"LOCK did not hold within {MAX_UPDATES} updates")
    if held is None:
        failed.append("the held-code run gave no drift")
    for reason in failed:
        print(f"loop: {reason}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ngspice.SimulationError, measure.MeasureError, netlist.NetlistError, OSError, RuntimeError,
            ValueError, calibration.CalibrationError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
