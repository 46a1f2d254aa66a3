#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from habqdll import measure, ngspice  # noqa: E402
from habqdll.measure import MeasureError  # noqa: E402

PERIOD = 312.5e-12
CONTROL_EDGE = 20e-12
CYCLES_PER_CODE = 3
SETTLE_CYCLES = 2
LEAD_CYCLES = 3

# line supply window as fractions of VDD, and its search
WINDOW = (0.60, 0.80)
SEARCH_CYCLES = 10
SEARCH_STEPS = 6
SEARCH_TOLERANCE = 0.1e-12

def code_controls(code):
    """Levels (0 or 1) of PA, PAB, PB, PBB, W and WB for interpolator code 0 to 127."""
    if not 0 <= code <= 127:
        raise ValueError(f"code {code} is outside 0 to 127")
    octant, fine = code >> 4, code & 15
    if octant % 2 == 0:
        tap_a, tap_b, on_b = octant, octant + 1, fine
    else:
        tap_a, tap_b, on_b = (octant + 1) % 8, octant, 16 - fine
    levels = {}
    for k in range(4):
        levels[f"PA{k}"] = int(tap_a == 2 * k)
        levels[f"PB{k}"] = int(tap_b == 2 * k + 1)
    for k in range(16):
        levels[f"W{k}"] = int(k < on_b)
    for name in list(levels):
        base = name.rstrip("0123456789")
        levels[base + "B" + name[len(base):]] = 1 - levels[name]
    return levels


def inl_figures(times):
    """Worst deviation from the end-point line and the smallest code-to-code step of edge times.

    times holds the output edge time of consecutive codes, both octant boundaries included.
    """
    times = np.asarray(times, float)
    if times.ndim != 1 or times.size < 3:
        raise MeasureError("at least three codes are needed")
    if not np.all(np.isfinite(times)):
        raise MeasureError("an edge time is missing")
    span = times[-1] - times[0]
    if not span > 0:
        raise MeasureError("the last code is not later than the first")
    ideal = times[0] + span * np.arange(times.size) / (times.size - 1)
    return float(np.max(np.abs(times - ideal))), float(np.min(np.diff(times)))


def code_phases(t_ref, t_out, windows, period):
    """Mean edge time of the output after the reference, one value for each window, unwrapped."""
    t_ref = np.asarray(t_ref, float)
    t_out = np.asarray(t_out, float)
    if t_ref.size < 2 or t_out.size == 0:
        raise MeasureError("no edges")
    phases = []
    for start, stop in windows:
        inside = t_out[(t_out >= start) & (t_out < stop)]
        if inside.size == 0:
            raise MeasureError(f"no output edge between {start:.4g} and {stop:.4g} s")
        before = np.searchsorted(t_ref, inside, side="right") - 1
        if np.any(before < 0):
            raise MeasureError("an output edge comes before the first reference edge")
        offset = inside - t_ref[before]
        if np.any(offset > period * 1.05):
            raise MeasureError("a reference edge is missing")
        offset = np.mod(offset, period)
        if np.ptp(offset) > 0.5 * period:
            raise MeasureError("output edges disagree inside one code window")
        phases.append(np.mean(offset))
    return np.unwrap(np.asarray(phases) * 2 * np.pi / period) * period / (2 * np.pi)


def code_windows(count, start, hold):
    """The period after each code's settling cycles, as (start, stop) times.

    One period holds exactly one output edge, and no edge before the next code change can see that
    change, so a window may end where the next code begins.
    """
    if count < 1 or hold < (SETTLE_CYCLES + 1) * PERIOD * (1 - 1e-9):
        raise MeasureError(f"{count} codes held {hold:.4g} s leave no settled period to measure")
    windows = []
    for index in range(count):
        settled = start + index * hold + SETTLE_CYCLES * PERIOD
        windows.append((settled, settled + PERIOD))
    return windows


def quarter_delay(folder, vreg, band):
    # the deck takes VREG to the 0.1 mV
    values = dict(vreg=round(vreg, 4), band=band, tstop=SEARCH_CYCLES * PERIOD)
    _, cpu = ngspice.run_deck("pi_search", folder, values, "search", minutes=10)
    waves = measure.read_wrdata(folder / "search.dat", ["L", "P2"])
    t = waves["L"][0]
    delay, _ = measure.settled_delay(t, waves["L"][1], waves["P2"][1], vreg / 2, count=4, period=PERIOD)
    return delay, cpu


def line_supply(folder, vdd):
    """Band and VREG at which the 90-degree tap sits at a quarter period, by secant search."""
    target = PERIOD / 4
    cpu = 0.0
    low, high = WINDOW[0] * vdd, WINDOW[1] * vdd
    for band in range(4):
        slow, spent = quarter_delay(folder, low, band)
        cpu += spent

        # a band already faster than a quarter period at its slow end cannot hold the target
        if slow < target:
            print(f"band {band}: quarter delay {slow * 1e12:.1f} ps at {low:.3f} V", file=sys.stderr)
            continue
        fast, spent = quarter_delay(folder, high, band)
        cpu += spent
        print(f"band {band}: quarter delay {slow * 1e12:.1f} ps at {low:.3f} V, {fast * 1e12:.1f} ps at "
              f"{high:.3f} V", file=sys.stderr)
        if not fast <= target <= slow:
            continue
        points = [(low, slow), (high, fast)]
        for _ in range(SEARCH_STEPS):
            (v0, d0), (v1, d1) = points[-2], points[-1]
            vreg = v1 + (target - d1) * (v1 - v0) / (d1 - d0)
            vreg = min(max(vreg, low), high)
            delay, spent = quarter_delay(folder, vreg, band)
            cpu += spent
            points.append((vreg, delay))
            if abs(delay - target) < SEARCH_TOLERANCE:
                return band, vreg, delay, cpu
        raise MeasureError(f"band {band}: no supply within {SEARCH_TOLERANCE * 1e12:.2f} ps of a quarter period")
    raise MeasureError("no band holds a quarter-period delay inside the supply window")


def control_lines(codes, start, hold):
    """VDD-level control sources that hold codes[0] until start + hold and each next code for hold."""
    levels = [code_controls(code) for code in codes]
    lines = []
    for name in levels[0]:
        points = [(0.0, levels[0][name])]
        for index in range(1, len(codes)):
            change = start + index * hold
            if levels[index][name] != points[-1][1]:
                points.append((change, points[-1][1]))
                points.append((change + CONTROL_EDGE, levels[index][name]))
        pwl = " ".join(f"{t:.5e} {'{vdd}' if v else 0}" for t, v in points)
        lines.append(f"VC{name} {name} 0 PWL({pwl})")
    return lines


def deck(codes, vreg, band):
    """Parameters and control sources (controls.inc) of benches/pi.sp for a code sequence, with the
    time at which the first code's measured hold begins and the hold of every code."""
    start = LEAD_CYCLES * PERIOD
    hold = CYCLES_PER_CODE * PERIOD
    values = dict(vreg=round(vreg, 4), band=band, tstop=start + len(codes) * hold)
    return values, {"controls.inc": "\n".join(control_lines(codes, start, hold))}, start, hold


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--octant", type=int, action="append")
    ngspice.add_hand_options(parser)
    args = parser.parse_args()
    octants = args.octant or [0]

    point = ngspice.corner()
    codes = []
    for octant in octants:
        codes += list(range(16 * octant, 16 * octant + 17))
    folder = ngspice.workdir("pi")
    band, vreg, quarter, search_cpu = line_supply(folder, point["vdd"])
    source = f"line in band {band}, quarter delay {quarter * 1e12:.2f} ps"
    values, controls, start, hold = deck([code % 128 for code in codes], vreg, band)
    _, cpu = ngspice.run_deck("pi", folder, values, "pi", controls, minutes=30)
    print(f"pi bench: {point['name']}, {source}, vreg={vreg:.4f} V, cpu {search_cpu:.1f} s search "
          f"and {cpu:.1f} s interpolator", file=sys.stderr)

    waves = measure.read_wrdata(folder / "pi.dat", ["L", "OUT", "MIX"])
    t, v_l = waves["L"]
    v_out = waves["OUT"][1]
    half = vreg / 2
    t_ref = measure.crossings(t, v_l, half, "rise")
    t_out = measure.crossings(t, v_out, half, "rise")
    phases = code_phases(t_ref, t_out, code_windows(len(codes), start, hold), PERIOD)

    worst_inl, worst_step = 0.0, np.inf
    for number, octant in enumerate(octants):
        part = phases[17 * number:17 * number + 17]
        inl, step = inl_figures(part)
        print(f"octant {octant}: span {(part[-1] - part[0]) * 1e12:.2f} ps, inl {inl * 1e12:.3f} ps, "
              f"min step {step * 1e12:.3f} ps", file=sys.stderr)
        print("steps ps: " + " ".join(f"{s * 1e12:.2f}" for s in np.diff(part)), file=sys.stderr)
        worst_inl, worst_step = max(worst_inl, inl), min(worst_step, step)
    print(f"inl_ps = {worst_inl * 1e12:.4f}")
    print(f"min_step_ps = {worst_step * 1e12:.4f}")
    print(f"pi_cpu_s = {search_cpu + cpu:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, ngspice.SimulationError, OSError, ValueError) as error:
        print(f"pi bench failed: {error}", file=sys.stderr)
        sys.exit(1)
