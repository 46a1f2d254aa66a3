#!/usr/bin/env python3
"""Regulator step bench: VREG response to one-LSB code steps, and the headroom of the pass device at code 127."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from habqdll import measure, ngspice  # noqa: E402
import psrr  # noqa: E402
import rdac  # noqa: E402

# a segment boundary and back in the middle of the range, and the top code
RUNS = {"mid": [63, 64, 63], "top": [126, 127]}
FIRST_STEP = 24e-9
SPACING = 30e-9
BAND = 0.1
BEFORE = 2e-9

# each window stops 1 ns short of the next select edge, which the clock averaging smears
GUARD = 1e-9


def period_average(t, v, period):
    """Moving average of v over one period on a uniform grid, which removes the clock ripple.

    Returns the grid times (the window centres) and the averages.
    """
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    if t.size != v.size or t.size < 2 or not np.all(np.isfinite(v)) or np.any(np.diff(t) < 0):
        raise measure.MeasureError("averaging needs matching finite arrays with rising time")
    if not period > 0 or t[-1] - t[0] < 2 * period:
        raise measure.MeasureError("averaging needs a positive period and two periods of waveform")
    per_period = 64
    step = period / per_period
    grid = np.arange(t[0], t[-1], step)
    values = np.interp(grid, t, v)
    averages = np.convolve(values, np.ones(per_period) / per_period, mode="valid")
    return grid[:averages.size] + period / 2 - step / 2, averages


def step_response(t, v, start, end, band=BAND, before=BEFORE):
    """Settling time into band times the step, overshoot in percent of the step, and the step, for a step at start."""
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    ahead = (t >= start - before) & (t < start)
    if np.count_nonzero(ahead) < 2:
        raise measure.MeasureError("no waveform ahead of the step")
    initial = float(np.mean(v[ahead]))
    inside = (t >= start) & (t <= end)
    tail = inside & (t >= end - 0.1 * (end - start))
    if np.count_nonzero(tail) < 2:
        raise measure.MeasureError("no waveform at the end of the step window")
    size = float(np.mean(v[tail])) - initial
    if size == 0:
        raise measure.MeasureError("the step has no size")
    settle, final = rdac.settling_time(t, v, start, end, band * abs(size))
    beyond = np.max((v[inside] - final) * np.sign(size))
    overshoot = 100.0 * max(float(beyond), 0.0) / abs(size)
    return settle, overshoot, size


def deck(folder, codes, state, stop):
    start, mode = psrr.transient_start(state)
    lines = [f"* ldo step bench, codes {' '.join(map(str, codes))}"] + ngspice.header(folder)
    lines += ["Vdd VDD 0 {vdd}"] + rdac.core_lines() + psrr.vreg_load_lines()
    lines += rdac.sequence_select_lines(codes, FIRST_STEP, SPACING) + start
    lines += [".options method=trap",
              ".control", f"tran 2p {stop:.6g} 0 2p{mode}",
              "wrdata step.txt v(VDD) v(VREG) v(VREF)", "echo habqdll_done", ".endc", ".end"]
    return "\n".join(lines)


def smooth(wave):
    """VREG and VREF with the clock ripple averaged out when the line is the load."""
    if not psrr.line_present():
        return wave
    return {name: period_average(t, v, 1 / psrr.CLOCK_HZ) for name, (t, v) in wave.items()}


def main():
    folder = ngspice.workdir("ldo_step")
    settles, overshoots = [], []
    figures = {}
    total = 0.0
    print(f"ldo_step: load is the {psrr.load_description()}", file=sys.stderr)
    try:
        for name, codes in RUNS.items():
            state, cpu_op = rdac.joint_state(folder, codes[0], psrr.start_ohms())
            stop = FIRST_STEP + (len(codes) - 1) * SPACING
            _, cpu = ngspice.run(deck(folder, codes, state, stop), folder, name, minutes=30)
            total += cpu + cpu_op
            wave = smooth(measure.read_wrdata(folder / "step.txt", ["vdd", "vreg", "vref"]))
            for k in range(1, len(codes)):
                start = FIRST_STEP + (k - 1) * SPACING
                end = start + SPACING - GUARD
                settle, overshoot, size = step_response(*wave["vreg"], start, end)
                _, _, reference = step_response(*wave["vref"], start, end)
                settles.append(settle)
                overshoots.append(overshoot)
                print(f"ldo_step: code {codes[k - 1]} to {codes[k]}: VREF {1e3 * reference:+.3f} mV, "
                      f"VREG {1e3 * size:+.3f} mV, settles in {1e9 * settle:.2f} ns, overshoot {overshoot:.1f} %",
                      file=sys.stderr)
                if name == "top":
                    figures["ldo_step_gain_top"] = size / reference
            if name == "top":
                t, vreg = wave["vreg"]
                t_vdd, vdd = wave["vdd"]
                tail = (t >= stop - 0.1 * SPACING - GUARD) & (t <= stop - GUARD)
                figures["ldo_headroom_mv"] = 1e3 * float(np.mean(np.interp(t[tail], t_vdd, vdd) - vreg[tail]))
            print(f"ldo_step: run {name}, cpu {cpu + cpu_op:.1f} s", file=sys.stderr)
    except (ngspice.SimulationError, measure.MeasureError) as error:
        print(f"ldo_step bench failed: {error}", file=sys.stderr)
        return 1
    figures["ldo_settle_ns"] = 1e9 * max(settles)
    figures["ldo_overshoot_pct"] = max(overshoots)
    for name in ["ldo_settle_ns", "ldo_overshoot_pct", "ldo_headroom_mv", "ldo_step_gain_top"]:
        print(f"{name} = {figures[name]:.4g}")
    print(f"ldo_step_cpu_s = {total:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
