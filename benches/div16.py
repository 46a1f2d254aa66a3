#!/usr/bin/env python3
"""Divider bench: rx and div16 at both ends of the input range, counting input cycles per CKDIV cycle."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from habqdll import measure, ngspice  # noqa: E402
import rx  # noqa: E402

RATIO = 16
PERIODS = 4
VREG = 0.49
POINTS = [("", 4.0e9), ("_2p5g", 2.5e9)]


def cycle_counts(input_rises, output_rises):
    """Input rising edges in each output cycle, from one output rising edge to the next."""
    input_rises = np.asarray(input_rises, float)
    output_rises = np.asarray(output_rises, float)
    if output_rises.size < 2:
        raise measure.MeasureError("fewer than two output edges")
    if input_rises.size == 0 or input_rises[0] > output_rises[0] or input_rises[-1] < output_rises[-1]:
        raise measure.MeasureError("input edges do not span the output cycles")
    return np.diff(np.searchsorted(input_rises, output_rises))


def divider_figures(wave, frequency, vdd, start):
    """Period ratio, per-cycle counts and duty error of CKDIV after start."""
    t = wave["ckdiv"][0]
    inputs = rx.input_edges(wave)
    out_rise = measure.crossings(t, wave["ckdiv"][1], vdd / 2, "rise")
    out_fall = measure.crossings(t, wave["ckdiv"][1], vdd / 2, "fall")
    out_rise = out_rise[out_rise >= start]
    counts = cycle_counts(inputs, out_rise)
    ratio = float(np.mean(np.diff(out_rise))) * frequency
    duty = rx.duty_error_pct(out_rise, out_fall[out_fall >= start])
    return ratio, counts, duty


def run_point(suffix, frequency, point):
    folder = ngspice.workdir(f"div16{suffix or '_4g'}")
    period = 1.0 / frequency
    start = 8 * period
    stop = start + (PERIODS + 1.2) * RATIO * period
    _, cpu = ngspice.run_deck("rx", folder, rx.deck(folder, frequency, point["vdd"], VREG, stop, 2e-12), "div16")
    wave = measure.read_wrdata(folder / "wave.txt", rx.NAMES)
    ratio, counts, duty = divider_figures(wave, frequency, point["vdd"], start)
    print(f"div16{suffix}: counts {counts.tolist()}, ratio {ratio:.4f}, duty {duty:.3f} %, cpu {cpu:.1f} s",
          file=sys.stderr)
    good = counts.size >= PERIODS and bool(np.all(counts == RATIO)) and abs(ratio - RATIO) < 0.01
    return ratio, duty, good, cpu


def main():
    point = ngspice.corner()
    results = {}
    good = True
    total = 0.0
    try:
        for suffix, frequency in POINTS:
            ratio, duty, ok, cpu = run_point(suffix, frequency, point)
            results[f"div_ratio{suffix}"] = ratio
            results[f"div_duty_error_pct{suffix}"] = duty
            good = good and ok
            total += cpu
    except (ngspice.SimulationError, measure.MeasureError) as error:
        print(f"div16 bench failed: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.4g}")
    print(f"div_ok = {int(good)}")
    print(f"div_cpu_s = {total:.1f}")
    return 0 if good else 1


if __name__ == "__main__":
    sys.exit(main())
