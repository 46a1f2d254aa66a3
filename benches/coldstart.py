#!/usr/bin/env python3
"""Cold-start bench: rx and div16 with the regulator off, so that VREG stays near 0 V while CKDIV must run."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from habqdll import measure, ngspice  # noqa: E402
import div16  # noqa: E402
import rx  # noqa: E402

FREQUENCY = 3.2e9
START = 8e-9
CYCLES = 6
# 4 ps left every figure within 0.0002 mV of a 2 ps run at tt and ss and saves 23 to 30% of the CPU.
# Larger steps stop with "timestep too small" at the input node CKIN_P (4 ps at ff, -40 C, and 5 ps
# at tt). 3 ps at ff moved the grounded VREG peak by 0.85% from a 2 ps run and saves a third of the CPU.
STEP = 4e-12
STEP_BY_CORNER = {"ff": 3e-12}
# A deck that still stops with "timestep too small" at CKIN_P runs once more at 2 ps (seen at ff, -40 C
# with R and C 20% high).
RETRY_STEP = 2e-12
# The disabled regulator's state, for a deck whose operating point fails without it (ss, -40 C). It is
# not set from the start, because at ff, -40 C with R and C 20% high the operating point then fails.
REGULATOR_OFF = ".nodeset v(xldo.ENB)={vdd} v(xldo.PG)={vdd} v(VREG)=0"


def edges_in_window(edges, start, length):
    """Edges at or after start and before start + length."""
    edges = np.asarray(edges, float)
    if length <= 0:
        raise measure.MeasureError("the window has no length")
    return int(np.count_nonzero((edges >= start) & (edges < start + length)))


def regulator_cases():
    """VREG from the disabled regulator where it exists (regulator 1 of the deck), and VREG tied to
    ground through a resistor (regulator 2)."""
    cases = []
    if (ngspice.ROOT / "spice" / "ldo.sp").exists():
        cases.append(("", 1))
    cases.append(("_grounded", 2))
    return cases


def run_case(suffix, regulator, vdd):
    period = 1.0 / FREQUENCY
    window = CYCLES * div16.RATIO * period
    stop = START + window + div16.RATIO * period
    folder = ngspice.workdir(f"coldstart{suffix}")
    step = STEP_BY_CORNER.get(ngspice.corner()["name"], STEP)

    values = dict(freq=FREQUENCY, regulator=regulator, tstop=stop, tstep=step)
    start = {"start.inc": ""}
    try:
        _, cpu = ngspice.run_deck("coldstart", folder, values, fragments=start)
    except ngspice.SimulationError as error:
        if ngspice.operating_point_failed(error) and regulator == 1:
            start = {"start.inc": REGULATOR_OFF}
            note = "its operating point failed, again from the regulator's off state"
        elif "timestep too small" in str(error).lower() and step > RETRY_STEP:
            values["tstep"] = RETRY_STEP
            note = f"stopped with a time step too small at {step:.0e} s, again at {RETRY_STEP:.0e} s"
        else:
            raise
        print(f"coldstart{suffix}: {note}", file=sys.stderr)
        _, cpu = ngspice.run_deck("coldstart", folder, values, fragments=start)
    wave = measure.read_wrdata(folder / "wave.txt", rx.NAMES)
    t, ckdiv = wave["ckdiv"]
    rises = measure.crossings(t, ckdiv, vdd / 2, "rise")
    count = edges_in_window(rises, START, window)
    counts = div16.cycle_counts(rx.input_edges(wave), rises[rises >= START])
    vreg_peak = float(np.max(np.abs(wave["vreg"][1][t >= START])))
    good = count == CYCLES and bool(np.all(counts == div16.RATIO))
    print(f"coldstart{suffix}: counts {counts.tolist()}, VREG peak {vreg_peak * 1e3:.1f} mV, cpu {cpu:.1f} s",
          file=sys.stderr)
    return count, vreg_peak, good, cpu


def main():
    vdd = ngspice.corner()["vdd"]
    results = {}
    good = True
    total = 0.0
    try:
        for suffix, regulator in regulator_cases():
            count, vreg_peak, ok, cpu = run_case(suffix, regulator, vdd)
            results[f"coldstart_ckdiv_edges{suffix}"] = count
            results[f"coldstart_vreg_peak_mv{suffix}"] = vreg_peak * 1e3
            good = good and ok
            total += cpu
    except (ngspice.SimulationError, measure.MeasureError) as error:
        print(f"coldstart bench failed: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.4g}")
    print(f"coldstart_ok = {int(good)}")
    print(f"coldstart_cpu_s = {total:.1f}")
    return 0 if good else 1


if __name__ == "__main__":
    sys.exit(main())
