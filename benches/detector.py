#!/usr/bin/env python3
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from habqdll import measure, ngspice  # noqa: E402
from habqdll.measure import MeasureError  # noqa: E402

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
    """Mixer, low-pass and comparator, with their own L, LB, P2 and P6 drivers."""
    start = 0.5e-9
    rf = start + QUADRATURE + offset_ps * 1e-12
    lines = [f"VL{name} S{name}L 0 {pulse(start)}",
             f"VLB{name} S{name}LB 0 {pulse(start, False)}",
             f"VR{name} S{name}R 0 {pulse(rf)}",
             f"VRB{name} S{name}RB 0 {pulse(rf, False)}"]
    for signal in ("L", "LB", "R", "RB"):
        lines += driver(f"D{name}{signal}", f"{name}{signal}", f"S{name}{signal}")
    lines += clock(f"K{name}", f"{name}CLK")
    lines += [f"X{name}M {name}L {name}LB {name}R {name}RB {tmode} {name}MP {name}MN VREG 0 mixer",
              f"X{name}F {name}MP {name}MN {name}FP {name}FN 0 lpf",
              f"X{name}C {name}FP {name}FN {name}CLK 0 0 0 0 0 VDD {name}Q {name}QB VDD 0 sacomp",
              f"N{name}L1 {name}LQ {name}Q 0 0 nmos_rvt nfin=2",
              f"N{name}L2 {name}LQ {name}Q VDD VDD pmos_rvt nfin=2",
              f"N{name}L3 {name}LQB {name}QB 0 0 nmos_rvt nfin=2",
              f"N{name}L4 {name}LQB {name}QB VDD VDD pmos_rvt nfin=2",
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
        sys.exit(main())
    except (MeasureError, ngspice.SimulationError) as error:
        print(f"detector: {error}", file=sys.stderr)
        sys.exit(1)
