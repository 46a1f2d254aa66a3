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
from benches import band as bandbench  # noqa: E402
from benches import rdac as rdacbench  # noqa: E402
from rtl import build as rtlbuild  # noqa: E402

FREQUENCY = 3.2e9
PERIOD = 1 / FREQUENCY
QUARTER = PERIOD / 4
UPDATE = 16 * PERIOD
WINDOW = 16
RUN_UPDATES = 72
START_ERROR = 13e-12
STEP = 3e-12
PROBE_CYCLES = 8
GUARDS = (6, 121)
START = 6e-9
SETTLE_SPREAD = 0.5e-12

PORTS = (["CKIN_P", "CKIN_N", "CKOUT", "RSTB", "CKDIV", "CMP", "S45", "S135"]
         + [f"SB{k}" for k in range(17)] + [f"FB{k}" for k in range(9)]
         + ["LDO_EN", "BT1", "BT2", "BT3"] + [f"T{k}" for k in range(6)] + ["TMODE"]
         + [f"PA{k}" for k in range(4)] + [f"PAB{k}" for k in range(4)]
         + [f"PB{k}" for k in range(4)] + [f"PBB{k}" for k in range(4)]
         + [f"W{k}" for k in range(16)] + [f"WB{k}" for k in range(16)] + ["VDD", "0"])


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


def preset(folder, code, band, vdd):
    """Initial conditions of a run that starts with VREG and the reference at a code.

    The whole deck has no reliable operating point (the line, the tri-state interpolator and the
    dynamic divider float at DC), so runs start from uic. DAC and regulator come from operating
    points of their own, the line from complementary rails, the receiver's supply filter from VDD.
    """
    state, cpu = rdacbench.joint_state(folder, code, bandbench.LINE_LOAD[band])
    values = {}
    for node, value in state.items():
        values["xdut." + node.lower()] = value
    vreg = state["VREG"]
    for net, value in bandbench.tap_start(vreg).items():
        values[f"xdut.{net.lower()}"] = value
    values.update({"xdut.ck": 0.0, "xdut.ckb": vreg, "xdut.xrx.vddp": vdd})
    return [".ic " + " ".join(f"v({node})={value:.6g}" for node, value in sorted(values.items()))], vreg, cpu


def probe(folder, band, code, vdd):
    """Open-loop 90-degree delay at one band and code, every block as transistors."""
    name = f"probe_b{band}_c{code}"
    initial, vreg, cpu_preset = preset(folder, code, band, vdd)
    stop = START + PROBE_CYCLES * PERIOD
    lines = ["habqdll open-loop probe", *ngspice.header(None),
             *static_controls(controls.reset_state(code, band)), *top_instance(),
             "vrst RSTB 0 0", *initial, ".options method=trap noinit rshunt=1e10",
             ".control", f"tran {STEP:g} {stop:g} 0 {STEP:g} uic", "set wr_singlescale",
             f"wrdata {name}.txt v(xdut.l) v(xdut.p2) v(xdut.vreg)", "echo habqdll_done", ".endc", ".end"]
    _, cpu = ngspice.run("\n".join(lines), folder, name, minutes=20)
    data = np.loadtxt(folder / f"{name}.txt", ndmin=2)
    tail = data[:, 0] >= START
    t, l, p2, vreg = (data[tail, k] for k in range(4))
    delay, spread = measure.settled_delay(t, l, p2, float(np.median(vreg)) / 2, count=4, period=PERIOD)
    if spread > SETTLE_SPREAD:
        raise measure.MeasureError(f"{name}: delay moves by {spread * 1e12:.2f} ps over 4 cycles")
    print(f"probe band {band} code {code}: {delay * 1e12:.2f} ps, VREG {np.median(vreg):.4f} V, "
          f"{cpu_preset + cpu:.0f} s", file=sys.stderr)
    return delay, cpu_preset + cpu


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
        # the delay is convex in the code, so a third probe at the secant estimate gives the local gain
        first = GUARDS[0] + (slow - QUARTER) / ((slow - fast) / (GUARDS[1] - GUARDS[0]))
        middle_code = int(round(first))
        middle, used = probe(folder, band, middle_code, vdd)
        cpu += used
        if middle > QUARTER:
            near, far = (middle_code, middle), (GUARDS[1], fast)
        else:
            near, far = (GUARDS[0], slow), (middle_code, middle)
        gain = (near[1] - far[1]) / (far[0] - near[0])
        estimate = near[0] + (near[1] - QUARTER) / gain
        offset = math.ceil(START_ERROR / gain)
        preset_code = int(round(estimate)) + offset
        if preset_code > 127:
            preset_code = int(round(estimate)) - offset
        if not 0 <= preset_code <= 127:
            raise measure.MeasureError(f"no preset {START_ERROR * 1e12:.0f} ps from lock in band {band}")
        return {"band": band, "code": int(round(estimate)), "preset": preset_code, "gain": gain, "cpu": cpu}
    raise measure.MeasureError("quadrature lies beyond the slowest band")


def loop_deck(vvp, initial, stop):
    release = f"{START:g}"
    lines = ["habqdll closed loop", *ngspice.header(None), *cosim.logic_lines(vvp, "logic"), *top_instance(),
             f"vrst rstsrc 0 pwl(0 0 {release} 0 {START + 20e-12:g} {{vdd}})", "rrst rstsrc RST_N 1k",
             "rrstb RST_N RSTB 1k", *initial, ".options method=trap rshunt=1e10",
             ".control", f"tran {STEP:g} {stop:g} 0 {STEP:g} uic", "set wr_singlescale",
             "wrdata waves.txt v(xdut.l) v(xdut.p2) v(xdut.vreg) v(CKDIV) i(vdd) "
             + " ".join(f"v(DAC{k})" for k in range(7)) + " "
             + " ".join(f"v(xdut.p{k})" for k in range(8)),
             "echo habqdll_done", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def trajectory(path, vdd):
    """Waves of a loop run, the code at each CKDIV rising edge and the 90-degree tap error of each cycle."""
    names = ["l", "p2", "vreg", "ckdiv", "ivdd"] + [f"dac{k}" for k in range(7)] + [f"p{k}" for k in range(8)]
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
    return {"t": t, "wave": wave, "vreg": vreg, "updates": updates, "codes": codes,
            "cycles": cycles, "errors": errors}


def analyse(path, vdd):
    run = trajectory(path, vdd)
    t, wave, vreg, updates, cycles, errors = (run[key] for key in ("t", "wave", "vreg", "updates",
                                                                    "cycles", "errors"))
    after = cycles >= START
    figures = lockcheck.lock_figures(updates, run["codes"], cycles[after], errors[after], WINDOW)
    figures["settled_at"] -= START
    window = t >= updates[-WINDOW]
    integrate = getattr(np, "trapezoid", None) or np.trapz
    current = -integrate(wave["ivdd"][window], t[window]) / (t[window][-1] - t[window][0])
    figures["power_mw"] = 1e3 * current * vdd
    before = (cycles > START - 5 * PERIOD) & (cycles < START)
    if not np.any(before):
        raise measure.MeasureError("no tap edge before the loop is released")
    figures["initial_error"] = float(np.mean(errors[before]))
    figures["codes"] = run["codes"]
    taps = [wave[f"p{k}"][window] for k in range(8)]
    for edge in ("rise", "fall"):
        figures[f"spacing_{edge}"] = lockcheck.tap_spacings(t[window], taps, vreg / 2, PERIOD, edge)
    return figures


def main():
    point = ngspice.corner()
    folder = ngspice.workdir("loop")
    vdd = point["vdd"]

    found = find_lock(folder, vdd)
    print(f"lock near band {found['band']} code {found['code']}, {found['gain'] * 1e12:.3f} ps a code, "
          f"preset {found['preset']}", file=sys.stderr)
    vvp = rtlbuild.build(folder / "rtl", found["preset"], found["band"], preset_regulator=1)
    initial, _, cpu_op = preset(folder, found["preset"], found["band"], vdd)
    stop = START + RUN_UPDATES * UPDATE
    text = loop_deck(vvp, initial, stop)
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
    for edge in ("rise", "fall"):
        spacings = np.array(figures[f"spacing_{edge}"])
        print(f"tap spacing, {edge}: " + " ".join(f"{value * 1e12:.2f}" for value in spacings) + " ps",
              file=sys.stderr)
        print(f"spacing_worst_{edge}_ps = {np.max(np.abs(spacings - PERIOD / 8)) * 1e12:.3f}")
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
