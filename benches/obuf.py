#!/usr/bin/env python3
"""Output buffer bench: obuf with lvlup into 20 fF at both ends of its VREG range."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from habqdll import measure, ngspice  # noqa: E402
import rx  # noqa: E402

FREQUENCY = 3.2e9
CYCLES = 12

# lowest VREG the level-up must take, and VREG at VDD
POINTS = [("_vreg_low", 0.40), ("_vreg_vdd", None)]


def worst_duty(duties):
    """Largest magnitude of the points' duty errors."""
    values = np.asarray(list(duties), float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise measure.MeasureError("no duty error, or one that is not a number")
    return float(np.max(np.abs(values)))


def run_point(suffix, vreg, vdd):
    period = 1.0 / FREQUENCY
    stop = (CYCLES + 4) * period
    folder = ngspice.workdir(f"obuf{suffix}")
    _, cpu = ngspice.run_deck("obuf", folder, dict(freq=FREQUENCY, vreg=vreg, tstop=stop))
    wave = measure.read_wrdata(folder / "wave.txt", ["in", "out"])
    t = wave["in"][0]
    start = 4 * period
    in_rise = measure.crossings(t, wave["in"][1], vreg / 2, "rise")
    in_fall = measure.crossings(t, wave["in"][1], vreg / 2, "fall")
    out_rise = measure.crossings(t, wave["out"][1], vdd / 2, "rise")
    out_fall = measure.crossings(t, wave["out"][1], vdd / 2, "fall")
    in_rise = in_rise[in_rise >= start]
    delay = measure.delays(in_rise, out_rise, period)
    out_late = wave["out"][1][t >= start]
    swing = float(np.max(out_late) - np.min(out_late))
    duty = rx.duty_error_pct(out_rise[out_rise >= start], out_fall[out_fall >= start])
    in_duty = rx.duty_error_pct(in_rise, in_fall[in_fall >= start])
    if delay.size < CYCLES - 2:
        raise measure.MeasureError(f"only {delay.size} output edges")
    print(f"obuf{suffix}: delay {np.mean(delay) * 1e12:.2f} ps, swing {swing:.3f} V, duty {duty:.2f} % "
          f"(input {in_duty:.2f} %), cpu {cpu:.1f} s", file=sys.stderr)
    return float(np.mean(delay)), duty, swing, cpu


def main():
    vdd = ngspice.corner()["vdd"]
    results = {}
    good = True
    total = 0.0
    try:
        for suffix, vreg in POINTS:
            delay, duty, swing, cpu = run_point(suffix, vdd if vreg is None else vreg, vdd)
            results[f"obuf_delay_ps{suffix}"] = delay * 1e12
            results[f"obuf_duty_error_pct{suffix}"] = duty
            results[f"obuf_swing_v{suffix}"] = swing
            good = good and swing > 0.9 * vdd
            total += cpu
        duties = [results[f"obuf_duty_error_pct{suffix}"] for suffix, _ in POINTS]
        results["obuf_duty_error_pct"] = worst_duty(duties)
    except (ngspice.SimulationError, measure.MeasureError) as error:
        print(f"obuf bench failed: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.4g}")
    print(f"obuf_ok = {int(good)}")
    print(f"obuf_cpu_s = {total:.1f}")
    return 0 if good else 1


if __name__ == "__main__":
    sys.exit(main())
