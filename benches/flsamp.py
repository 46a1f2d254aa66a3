#!/usr/bin/env python3
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from habqdll import measure, ngspice  # noqa: E402
from habqdll.measure import MeasureError, logic_levels  # noqa: E402

CYCLES = 12
SWEEP_STEP = 1e-12
SWEEP_SPAN = 40e-12

# both ends of the line supply window, as fractions of VDD
FRACTIONS = (0.60, 0.80)
FREQUENCIES = (4.0, 2.5)

# tap phases in degrees after L: true lock and harmonic lock (90-degree tap at 450 degrees)
CASES = {"true": (45.0, 135.0), "harmonic": (225.0, 315.0)}
EXPECTED = {"true": (0, 0), "harmonic": (1, 1)}
PROBES = ["LT", "S45T", "S135T", "LH", "S45H", "S135H"]


def sampling_instant(offsets, bits):
    """Data-edge offset (after the clock) at which the captured value changes.

    bits[k] is 1 when the flop caught the new data level for a data edge offsets[k] after the clock.
    Early edges must be caught and late ones missed, with exactly one change between them.
    """
    offsets = np.asarray(offsets, float)
    bits = np.asarray(bits)
    if offsets.size != bits.size or offsets.size < 2:
        raise MeasureError("offsets and bits must match, two or more")
    if not np.all(np.isin(bits, (0, 1))):
        raise MeasureError("bits must be 0 or 1")
    order = np.argsort(offsets)
    offsets, bits = offsets[order], bits[order]
    changes = np.nonzero(np.diff(bits))[0]
    if changes.size != 1 or bits[0] != 1:
        raise MeasureError("captured bits do not change once from caught to missed")
    k = changes[0]
    return 0.5 * (offsets[k] + offsets[k + 1])


def read_states(path, probes, period, vdd, vreg):
    waves = measure.read_wrdata(path, probes)
    result = {}
    for case in CASES:
        suffix = case[0].upper()
        t, v_l = waves[f"L{suffix}"]
        edges = measure.crossings(t, v_l, vreg / 2, "rise")
        if edges.size < 6:
            raise MeasureError(f"{case}: only {edges.size} clock edges")
        instants = edges[-4:-1] + 0.9 * period
        bits = []
        for probe in (f"S45{suffix}", f"S135{suffix}"):
            levels = logic_levels(np.interp(instants, t, waves[probe][1]), vdd)
            if np.ptp(levels) != 0:
                raise MeasureError(f"{case}: {probe} changes between cycles")
            bits.append(int(levels[0]))
        result[case] = tuple(bits)
    return result


def read_sweep(path, period, vreg):
    """Sampling instants from the slave nodes, since the level-up needs more than a cycle at low VREG."""
    waves = measure.read_wrdata(path, ["L", "A", "C", "S1", "S3"])
    t = waves["L"][0]
    clock = measure.crossings(t, waves["L"][1], vreg / 2, "rise")
    instants = {}
    for tap, output, edge, caught in (("A", "S1", "rise", 1), ("C", "S3", "fall", 0)):
        data = measure.crossings(t, waves[tap][1], vreg / 2, edge)
        offsets, bits = [], []
        for when in clock:
            nearest = data[np.argmin(np.abs(data - when))] if data.size else np.nan
            offset = nearest - when
            if not abs(offset) <= SWEEP_SPAN + 10e-12:
                continue
            value = np.interp(when + 0.9 * period, t, waves[output][1])
            if 0.2 * vreg < value < 0.8 * vreg:
                # metastable at the sampling instant itself, so neither side
                continue
            level = logic_levels([value], vreg)[0]
            offsets.append(offset)
            bits.append(1 if level == caught else 0)
        if len(offsets) < 10:
            raise MeasureError(f"{tap}: only {len(offsets)} swept edges")
        instants[edge] = sampling_instant(offsets, bits)
    return instants


def main():
    point = ngspice.corner()
    vdd = point["vdd"]
    folder = ngspice.workdir("flsamp")
    total = 0.0
    states = {}
    setup, hold = np.inf, np.inf
    for gigahertz in FREQUENCIES:
        period = 1e-9 / gigahertz
        for fraction in FRACTIONS:
            vreg = fraction * vdd
            # the deck takes VREG to the 0.1 mV
            values = dict(freq=gigahertz * 1e9, vreg=round(vreg, 4), tstop=(CYCLES + 0.5) * period)
            _, cpu = ngspice.run_deck("flsamp_states", folder, values, "states", minutes=10)
            total += cpu
            states[gigahertz, fraction] = read_states(folder / "states.dat", PROBES, period, vdd, vreg)
            print(f"flsamp {point['name']} {gigahertz} GHz vreg={vreg:.3f} V: {states[gigahertz, fraction]}",
                  file=sys.stderr)
            if gigahertz != 4.0:
                continue

            offsets = np.arange(-SWEEP_SPAN, SWEEP_SPAN + SWEEP_STEP / 2, SWEEP_STEP)
            values = dict(freq=gigahertz * 1e9, vreg=round(vreg, 4), offset=offsets[0], step=SWEEP_STEP,
                          count=offsets.size, tstop=2 * period + (offsets.size + 1.5) * period)
            _, cpu = ngspice.run_deck("flsamp_sweep", folder, values, "sweep", minutes=15)
            total += cpu
            instants = read_sweep(folder / "sweep.dat", period, vreg)
            setup = min(setup, period / 8 + min(instants.values()))
            hold = min(hold, period / 8 - max(instants.values()))
            print(f"flsamp {point['name']} 4 GHz vreg={vreg:.3f} V: data edges caught up to "
                  f"{instants['rise'] * 1e12:.1f} ps (rising) and {instants['fall'] * 1e12:.1f} ps (falling) "
                  f"after L", file=sys.stderr)
    print(f"flsamp {point['name']}: cpu {total:.1f} s", file=sys.stderr)

    ok = {case: int(all(result[case] == EXPECTED[case] for result in states.values())) for case in CASES}
    print(f"flsamp_true_ok = {ok['true']}")
    print(f"flsamp_harmonic_ok = {ok['harmonic']}")
    print(f"setup_margin_ps = {setup * 1e12:.2f}")
    print(f"hold_margin_ps = {hold * 1e12:.2f}")
    return 0 if all(ok.values()) and setup > 0 and hold > 0 else 1


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (MeasureError, ngspice.SimulationError, OSError, ValueError) as error:
        print(f"flsamp bench failed: {error}", file=sys.stderr)
        sys.exit(1)
