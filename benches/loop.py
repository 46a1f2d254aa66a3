#!/usr/bin/env python3
"""Closed-loop settling run of the whole transistor deck with the logic in d_cosim."""

import math
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from habqdll import controls, lockcheck, measure, netlist, ngspice  # noqa: E402
from benches import cosim  # noqa: E402
from rtl import build as rtlbuild  # noqa: E402

FREQUENCY = 3.2e9
PERIOD = 1 / FREQUENCY
QUARTER = PERIOD / 4
UPDATE = 16 * PERIOD
WINDOW = 16
RUN_UPDATES = 44
START_ERROR = 12e-12
STEP = 3e-12
PROBE_CYCLES = 10
GUARDS = (6, 121)

PORTS = (["CKIN_P", "CKIN_N", "CKOUT", "RSTB", "CKDIV", "CMP", "S45", "S135"]
         + [f"SB{k}" for k in range(17)] + [f"FB{k}" for k in range(9)]
         + ["LDO_EN", "BT1", "BT2", "BT3"] + [f"T{k}" for k in range(6)] + ["TMODE"]
         + [f"PA{k}" for k in range(4)] + [f"PAB{k}" for k in range(4)]
         + [f"PB{k}" for k in range(4)] + [f"PBB{k}" for k in range(4)]
         + [f"W{k}" for k in range(16)] + [f"WB{k}" for k in range(16)] + ["VDD", "0"])
DRIVEN = set(name.lower() for name in PORTS[8:-2])


def top_instance():
    """The habqdll instance with its input clock, supply, reset and output load."""
    rows = [" ".join(PORTS[start:start + 12]) for start in range(0, len(PORTS), 12)]
    lines = ["xdut " + rows[0]] + ["+ " + row for row in rows[1:]] + ["+ habqdll"]
    half, edge = PERIOD / 2, 25e-12
    lines += [
        "vdd VDD 0 {vdd}",
        f"vckp srcp 0 pulse(0.3 0.6 0 {edge:g} {edge:g} {half - edge:g} {PERIOD:g})",
        f"vckn srcn 0 pulse(0.6 0.3 0 {edge:g} {edge:g} {half - edge:g} {PERIOD:g})",
        "rckp srcp CKIN_P 50",
        "rckn srcn CKIN_N 50",
        "cload CKOUT 0 20f",
    ]
    return lines


def static_controls(levels):
    """Sources that hold the logic's outputs, for runs without the logic."""
    return [f"vc_{name.lower()} {name} 0 {'{vdd}' if value else 0}" for name, value in levels.items()]


def operating_point(folder, name, levels):
    """Every node voltage of the deck with the logic's outputs held at levels and reset low."""
    lines = ["habqdll operating point", *ngspice.header(None), *static_controls(levels), *top_instance(),
             "vrst RSTB 0 0", ".options noinit rshunt=1e10",
             ".control", "op", "print all", "echo habqdll_done", ".endc", ".end"]
    measures, cpu = ngspice.run("\n".join(lines), folder, name, minutes=20)
    nodes = {key: value for key, value in measures.items()
             if "#" not in key and key.lower() not in DRIVEN and not key.startswith(("src", "vdd"))}
    if not any(key.endswith("vreg") for key in nodes):
        raise measure.MeasureError(f"{name}: operating point has no VREG")
    return nodes, cpu


def initial_conditions(nodes):
    return [f".ic v({node})={value:.6g}" for node, value in sorted(nodes.items())]


def probe(folder, band, code, vdd):
    """Open-loop 90-degree delay at one band and code, every block as transistors."""
    name = f"probe_b{band}_c{code}"
    levels = controls.reset_state(code, band)
    nodes, cpu_op = operating_point(folder, name + "_op", levels)
    stop = PROBE_CYCLES * PERIOD
    lines = ["habqdll open-loop probe", *ngspice.header(None), *static_controls(levels), *top_instance(),
             "vrst RSTB 0 0", *initial_conditions(nodes), ".options method=trap noinit rshunt=1e10",
             ".control", f"tran {STEP:g} {stop:g} 0 {STEP:g}", "set wr_singlescale",
             f"wrdata {name}.txt v(xdut.l) v(xdut.p2) v(xdut.vreg)", "echo habqdll_done", ".endc", ".end"]
    _, cpu = ngspice.run("\n".join(lines), folder, name, minutes=20)
    data = np.loadtxt(folder / f"{name}.txt", ndmin=2)
    t, l, p2, vreg = data[:, 0], data[:, 1], data[:, 2], data[:, 3]
    delay, spread = measure.settled_delay(t, l, p2, float(np.median(vreg)) / 2, count=4, period=PERIOD)
    print(f"probe band {band} code {code}: {delay * 1e12:.2f} ps, VREG {np.median(vreg):.4f} V, "
          f"{cpu_op + cpu:.0f} s", file=sys.stderr)
    return delay, cpu_op + cpu


def find_lock(folder, vdd):
    """Band and lock code from open-loop probes, as band search picks them: the first band,
    fastest first, whose guard codes bracket quadrature."""
    cpu = 0.0
    for band in range(4):
        slow, used = probe(folder, band, GUARDS[0], vdd)
        cpu += used
        if slow < QUARTER:
            continue
        fast, used = probe(folder, band, GUARDS[1], vdd)
        cpu += used
        if fast > QUARTER:
            raise measure.MeasureError(f"band {band} is above range at code {GUARDS[1]}: {fast * 1e12:.1f} ps")
        gain = (slow - fast) / (GUARDS[1] - GUARDS[0])
        estimate = GUARDS[0] + (slow - QUARTER) / gain
        offset = math.ceil(START_ERROR / gain)
        preset = int(round(estimate)) + offset
        if preset > 127:
            preset = int(round(estimate)) - offset
        if not 0 <= preset <= 127:
            raise measure.MeasureError(f"no preset {START_ERROR * 1e12:.0f} ps from lock in band {band}")
        return {"band": band, "code": int(round(estimate)), "preset": preset, "gain": gain, "cpu": cpu}
    raise measure.MeasureError("quadrature lies beyond the slowest band")


def loop_deck(vvp, nodes, stop):
    lines = ["habqdll closed loop", *ngspice.header(None), *cosim.logic_lines(vvp, "logic"), *top_instance(),
             "vrst rstsrc 0 pwl(0 0 200p 0 220p {vdd})", "rrst rstsrc RST_N 1k", "rrstb RST_N RSTB 1k",
             *initial_conditions(nodes), ".options method=trap rshunt=1e10",
             ".control", f"tran {STEP:g} {stop:g} 0 {STEP:g}", "set wr_singlescale",
             "wrdata waves.txt v(xdut.l) v(xdut.p2) v(xdut.vreg) v(CKDIV) i(vdd) "
             + " ".join(f"v(DAC{k})" for k in range(7)),
             "echo habqdll_done", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def analyse(path, vdd):
    names = ["l", "p2", "vreg", "ckdiv", "ivdd"] + [f"dac{k}" for k in range(7)]
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != len(names) + 1:
        raise measure.MeasureError(f"{path}: {data.shape[1]} columns, {len(names) + 1} expected")
    t = data[:, 0]
    wave = {name: data[:, k + 1] for k, name in enumerate(names)}
    vreg = float(np.median(wave["vreg"]))
    updates = measure.crossings(t, wave["ckdiv"], vdd / 2, "rise")
    updates = updates[updates + 1e-9 < t[-1]]
    bits = [lockcheck.sample(t, wave[f"dac{k}"], updates + 1e-9) for k in range(7)]
    codes = lockcheck.bits_to_codes(bits, vdd / 2)
    cycles, errors = lockcheck.tap_errors(t, wave["l"], wave["p2"], vreg / 2, PERIOD)
    figures = lockcheck.lock_figures(updates, codes, cycles, errors, WINDOW)
    span = t >= updates[-WINDOW]
    current = -np.trapz(wave["ivdd"][span], t[span]) / (t[span][-1] - t[span][0])
    figures["power_mw"] = 1e3 * current * vdd
    figures["initial_error"] = float(np.mean(errors[:4]))
    figures["codes"] = codes
    return figures


def main():
    point = ngspice.corner()
    folder = ngspice.workdir("loop")
    vdd = point["vdd"]

    found = find_lock(folder, vdd)
    print(f"lock near band {found['band']} code {found['code']}, {found['gain'] * 1e12:.3f} ps a code, "
          f"preset {found['preset']}", file=sys.stderr)
    vvp = rtlbuild.build(folder / "rtl", found["preset"], found["band"], preset_regulator=1)
    nodes, cpu_op = operating_point(folder, "loop_op", controls.reset_state(found["preset"], found["band"]))
    stop = RUN_UPDATES * UPDATE
    text = loop_deck(vvp, nodes, stop)
    _, cpu = ngspice.run(text, folder, "loop", minutes=85)
    figures = analyse(folder / "waves.txt", vdd)
    counts = netlist.count_deck(netlist.included(text, folder))

    print("codes: " + " ".join(str(code) for code in figures["codes"]), file=sys.stderr)
    print(f"locked = {figures['locked']}")
    print(f"tap_error_ps = {figures['tap_error'] * 1e12:.3f}")
    print(f"tap_error_worst_ps = {figures['tap_error_worst'] * 1e12:.3f}")
    print(f"initial_error_ps = {figures['initial_error'] * 1e12:.3f}")
    print(f"settling_ns = {figures['settled_at'] * 1e9:.2f}")
    print(f"lock_band = {found['band']}")
    print(f"lock_code = {figures['code']}")
    print(f"line_gain_ps_per_code = {found['gain'] * 1e12:.4f}")
    print(f"code_spread_lsb = {figures['code_spread']}")
    print(f"power_mw = {figures['power_mw']:.3f}")
    print(f"cpu_s = {cpu:.1f}")
    print(f"cpu_s_per_ns = {cpu / (stop * 1e9):.2f}")
    print(f"cpu_probe_s = {found['cpu'] + cpu_op:.1f}")
    print(f"transistors = {counts['transistor']}")
    print(f"passives = {counts['resistor'] + counts['capacitor']}")
    if abs(figures["initial_error"]) < 10e-12:
        print(f"start error {figures['initial_error'] * 1e12:.2f} ps is under 10 ps", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ngspice.SimulationError, measure.MeasureError, netlist.NetlistError, OSError, RuntimeError,
            ValueError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
