#!/usr/bin/env python3
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from habqdll import measure, ngspice  # noqa: E402
from habqdll.measure import MeasureError, logic_levels  # noqa: E402

EDGE = 25e-12
CYCLES = 12
SWEEP_STEP = 1e-12
SWEEP_SPAN = 40e-12

# both ends of the line supply window, as fractions of VDD
FRACTIONS = (0.60, 0.80)
FREQUENCIES = (4.0, 2.5)

# The operating point of the sampler with the line did not converge at ff, -40 C, so every run
# starts from zero (uic) with the supplies ramped over RAMP, and the first cycles are not measured.
OPTIONS = ".options method=trap"
RAMP = 200e-12


def supplies(vreg):
    return [f"VDD VDD 0 PWL(0 0 {RAMP:.3e} {{vdd}})", f"VREG VREG 0 PWL(0 0 {RAMP:.3e} {vreg:.4f})"]


# tap phases in degrees after L: true lock and harmonic lock (90-degree tap at 450 degrees)
CASES = {"true": (45.0, 135.0), "harmonic": (225.0, 315.0)}
EXPECTED = {"true": (0, 0), "harmonic": (1, 1)}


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


def driver(lines, name, source):
    lines.append(source)
    lines.append(f"RS{name} S{name} G{name} 50")
    lines.append(f"NDP{name} {name} G{name} VREG VREG pmos_rvt nfin=4")
    lines.append(f"NDN{name} {name} G{name} 0 0 nmos_rvt nfin=4")
    lines.append(f"CW{name} {name} 0 {{cwire}}")


def output_load(lines, name):
    lines.append(f"NLP{name} LD{name} {name} VDD VDD pmos_rvt nfin=2")
    lines.append(f"NLN{name} LD{name} {name} 0 0 nmos_rvt nfin=2")
    lines.append(f"CWLD{name} LD{name} 0 {{cwire}}")


def clock_source(name, period, phase, vreg):
    """Trapezoid that, after an inverting driver, rises phase degrees after the reference."""
    delay = (phase / 360.0 % 1.0) * period + period / 2
    return (f"VS{name} S{name} 0 PULSE({vreg:.4f} 0 {delay:.5e} {EDGE:.3e} {EDGE:.3e} "
            f"{period / 2 - EDGE:.5e} {period:.5e})")


def state_deck(folder, period, vreg):
    lines = [f"flsamp states at {1e-9 / period:.2f} GHz", *ngspice.header(folder), "",
             *supplies(vreg), ""]
    probes = []
    for case, (phase1, phase3) in CASES.items():
        suffix = case[0].upper()
        for tap, phase in ((f"L{suffix}", 0.0), (f"A{suffix}", phase1), (f"C{suffix}", phase3)):
            driver(lines, tap, clock_source(tap, period, phase, vreg))
        lines.append(f"XF{suffix} L{suffix} A{suffix} C{suffix} S45{suffix} S135{suffix} VDD VREG 0 flsamp")
        output_load(lines, f"S45{suffix}")
        output_load(lines, f"S135{suffix}")
        lines.append("")
        probes += [f"L{suffix}", f"S45{suffix}", f"S135{suffix}"]
    stop = (CYCLES + 0.5) * period
    lines += [OPTIONS, f".tran 1p {stop:.5e} 0 2p uic", ".control", "run",
              "wrdata states.dat " + " ".join(f"v({p})" for p in probes),
              "echo habqdll_done", ".endc", ".end"]
    return "\n".join(lines), probes


def sweep_deck(folder, period, vreg, offsets):
    """L as a steady clock; P1 rises and P3 falls offsets[k] after the k-th L edge."""
    lines = ["flsamp sampling instant", *ngspice.header(folder), "",
             *supplies(vreg), ""]
    first = 2 * period
    driver(lines, "L", clock_source("L", period, 0.0, vreg))

    # sources are inverted by the drivers
    rise, fall = [(0.0, vreg)], [(0.0, 0.0)]
    for k, offset in enumerate(offsets):
        edge = first + period / 2 + k * period + offset
        rise += [(edge, vreg), (edge + EDGE, 0.0), (edge + period / 2, 0.0), (edge + period / 2 + EDGE, vreg)]
        fall += [(edge, 0.0), (edge + EDGE, vreg), (edge + period / 2, vreg), (edge + period / 2 + EDGE, 0.0)]
    for name, points in (("A", rise), ("C", fall)):
        pwl = " ".join(f"{t:.5e} {v:.4f}" for t, v in points)
        driver(lines, name, f"VS{name} S{name} 0 PWL({pwl})")
    lines.append("XF L A C S45 S135 VDD VREG 0 flsamp")
    output_load(lines, "S45")
    output_load(lines, "S135")
    stop = first + (len(offsets) + 1.5) * period
    lines += ["", OPTIONS, f".tran 1p {stop:.5e} 0 2p uic", ".control", "run",
              "wrdata sweep.dat v(L) v(A) v(C) v(XF.S1) v(XF.S3)", "echo habqdll_done", ".endc", ".end"]
    return "\n".join(lines)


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
            text, probes = state_deck(folder, period, vreg)
            _, cpu = ngspice.run(text, folder, "states", minutes=10)
            total += cpu
            states[gigahertz, fraction] = read_states(folder / "states.dat", probes, period, vdd, vreg)
            print(f"flsamp {point['name']} {gigahertz} GHz vreg={vreg:.3f} V: {states[gigahertz, fraction]}",
                  file=sys.stderr)
            if gigahertz != 4.0:
                continue

            offsets = np.arange(-SWEEP_SPAN, SWEEP_SPAN + SWEEP_STEP / 2, SWEEP_STEP)
            _, cpu = ngspice.run(sweep_deck(folder, period, vreg, offsets), folder, "sweep", minutes=15)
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
