#!/usr/bin/env python3
"""The logic in ngspice through d_cosim: the loop preset driven by a fixed decision pattern."""

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "rtl"))

from habqdll.measure import MeasureError, crossings, read_wrdata  # noqa: E402
from habqdll.ngspice import SimulationError, run, workdir  # noqa: E402
from build import build  # noqa: E402
from cosim import logic_lines  # noqa: E402

# the sequencer's hand-over count; the reference refuses a pattern that would start it
HANDOVER_UPDATES = 16

VDD = 0.70
PERIOD = 5e-9
FIRST_EDGE = 2.5e-9
EDGE = 25e-12
RESET_RELEASE = 3e-9
PRESET_CODE = 121
LOCK_WINDOW = 8
# reset values of the STEP and SLEW registers
STEP_COUNT = 8
SLEW_COUNT = 32
# updates of the harmonic-lock check between acquire and track, with S45 = S135 = 0
HARMONIC_CHECK = 10
# unequal, asymmetric presets, so that a reversed or shifted port vector shows
TRIMS = {"trim": 0x58, "htrim": 0x13, "dtrim": 0x0A}

# acquire down in 2-LSB steps with four reversals, a long run into the slew rule up to the top
# clamp (fewer than 8 updates there, so no range-end rule fires), a dither that must lock, then a
# run back down
DECISIONS = ([1] * 6 + [0, 1, 0, 1] + [0] * 46 + [1, 0] * 8 + [1] * 38)
UPDATES = len(DECISIONS)

PROBES = ([f"DAC{bit}" for bit in range(7)] + [f"SB{bit}" for bit in range(17)]
          + [f"FB{bit}" for bit in range(9)] + ["LDO_EN", "LOCK", "CKDIV"]
          + [f"T{bit}" for bit in range(7)] + [f"HT{bit}" for bit in range(5)] + [f"DT{bit}" for bit in range(5)]
          + [f"LS{bit}" for bit in range(3)] + [f"RS{bit}" for bit in range(3)] + ["DM", "TMODE"])


def reference(decisions, preset, step_count=4, slew_count=16, lock_window=64, first_step=2,
              harmonic_check=HARMONIC_CHECK):
    """Code and LOCK after each update from the acquire preset: steps of first_step until the first
    reversal, tracking after four, then the harmonic check, and LOCK shown only in track."""
    code = preset
    tracking = False
    reversals = 0
    last = None
    streak = tally = 0
    anchor = code
    window = 0
    lock = False
    track_at = None
    outward = 0
    result = []
    for index, decision in enumerate(decisions):
        if decision not in (0, 1):
            raise ValueError(f"decision {decision!r} is not 0 or 1")
        outward = outward + 1 if (code == 127 and not decision) or (code == 0 and decision) else 0
        if outward >= HANDOVER_UPDATES:
            raise ValueError(f"update {index}: {HANDOVER_UPDATES} outward decisions at code {code} start a "
                             "range-end rule")

        # the sequencer leaves acquire on the edge after the one that set tracking
        if tracking and track_at is None:
            track_at = index + harmonic_check

        reversal = last is not None and decision != last
        streak = 1 if reversal else min(streak + 1, 255)
        tally = 1 if reversal else min(tally + 1, 15)
        step = not tracking or tally >= step_count or streak >= slew_count
        if step:
            size = first_step if not tracking and reversals == 0 and not reversal else 1
            code = max(code - size, 0) if decision else min(code + size, 127)
            tally = 0

        was_tracking = tracking
        if not tracking and reversal:
            reversals += 1
            tracking = reversals == 4
        last = decision

        if not was_tracking or abs(code - anchor) > 2:
            lock = False
            anchor = code
            window = 0
        elif window + 1 >= lock_window:
            lock = True
            anchor = code
            window = 0
        else:
            window += 1
        in_track = track_at is not None and index >= track_at
        result.append((code, lock and in_track))
    return result


def bus_value(levels, vdd):
    """Integer from bit voltages, least significant bit first; a bit between the rails fails."""
    value = 0
    for bit, level in enumerate(levels):
        if level > 0.8 * vdd:
            value |= 1 << bit
        elif level >= 0.2 * vdd:
            raise MeasureError(f"bit {bit} sits at {level:.3f} V, between the rails")
    return value


def selects(code):
    """Expected active-low DAC selects (SB, FB) of a code, as integers with bit k for SBk, FBk."""
    segment, fine = code >> 3, code & 7
    tap = 8 - fine if segment & 1 else fine
    sb = ((1 << 17) - 1) & ~(0b11 << segment)
    fb = ((1 << 9) - 1) & ~(1 << tap)
    return sb, fb


def level_at(waves, name, time):
    if name not in waves:
        raise MeasureError(f"no waveform for {name}")
    t, v = waves[name]
    if not t[0] <= time <= t[-1]:
        raise MeasureError(f"{name} has no sample at {time:g} s")
    return float(np.interp(time, t, v))


def decision_source():
    """CMP changes half a period before each rising CKDIV edge, so it is steady at the edge."""
    points = ["0 0"]
    level = 0
    for index, decision in enumerate(DECISIONS):
        edge = FIRST_EDGE + EDGE / 2 + (1 + index) * PERIOD
        change = edge - PERIOD / 2
        if decision != level:
            points += [f"{change:.6g} {level * VDD:g}", f"{change + EDGE:.6g} {decision * VDD:g}"]
            level = decision
    return "Vcmp CMP 0 PWL(" + " ".join(points) + ")"


def deck(vvp_path, base=None):
    stop = FIRST_EDGE + (UPDATES + 2) * PERIOD
    lines = ["* habqdll logic through d_cosim",
             f".param vdd={VDD}",
             f"Vckdiv ckdiv_source 0 PULSE(0 {{vdd}} {FIRST_EDGE:g} {EDGE:g} {EDGE:g}"
             f" {PERIOD / 2 - EDGE:g} {PERIOD:g})",
             "Rckdiv ckdiv_source CKDIV 50",
             f"Vrst RST_N 0 PWL(0 0 {RESET_RELEASE:g} 0 {RESET_RELEASE + EDGE:g} {{vdd}})",
             decision_source(),
             "Vs45 S45 0 0",
             "Vs135 S135 0 0"]
    lines += logic_lines(vvp_path, "logic", writes=[(4e-9, 5, LOCK_WINDOW)], base=base)
    lines += [".options method=trap",
              ".control",
              f"tran 5p {stop:.6g} 0 20p",
              "set wr_singlescale=0",
              "wrdata cosim.txt " + " ".join(f"v({name})" for name in PROBES),
              "echo habqdll_done",
              ".endc",
              ".end"]
    return "\n".join(lines)


def check(waves):
    """Compare the code, selects and LOCK after every update with the reference."""
    t, v = waves["CKDIV"]
    edges = [edge for edge in crossings(t, v, VDD / 2, "rise") if edge > RESET_RELEASE]
    if len(edges) < UPDATES:
        raise MeasureError(f"{len(edges)} CKDIV edges after the reset for {UPDATES} decisions")

    failures = 0
    expected = reference(DECISIONS, PRESET_CODE, step_count=STEP_COUNT, slew_count=SLEW_COUNT,
                         lock_window=LOCK_WINDOW)
    for index, (edge, (code, lock)) in enumerate(zip(edges, expected)):
        when = edge + 1e-9
        dac = bus_value([level_at(waves, f"DAC{bit}", when) for bit in range(7)], VDD)
        sb = bus_value([level_at(waves, f"SB{bit}", when) for bit in range(17)], VDD)
        fb = bus_value([level_at(waves, f"FB{bit}", when) for bit in range(9)], VDD)
        locked = bus_value([level_at(waves, "LOCK", when)], VDD)
        if (dac, (sb, fb), locked) != (code, selects(code), int(lock)):
            failures += 1
            print(f"update {index}: code {dac} lock {locked}, expected {code} lock {int(lock)}",
                  file=sys.stderr)
    failures += static_failures(waves, edges[UPDATES - 1] + 1e-9)
    return failures, expected


def static_failures(waves, when):
    """Trim presets, the regulator enable and the normal detector mode on their pins, read through the
    port vectors."""
    expected = {"T": (7, TRIMS["trim"]), "HT": (5, TRIMS["htrim"]), "DT": (5, TRIMS["dtrim"]),
                "LS": (3, 0b001), "RS": (3, 0b010), "DM": (1, 0), "TMODE": (1, 0), "LDO_EN": (1, 1)}
    failures = 0
    for prefix, (width, value) in expected.items():
        names = [prefix] if width == 1 else [f"{prefix}{bit}" for bit in range(width)]
        found = bus_value([level_at(waves, name, when) for name in names], VDD)
        if found != value:
            failures += 1
            print(f"{prefix}: {found:#x}, expected {value:#x}", file=sys.stderr)
    return failures


def main():
    folder = workdir("cosim_check")
    try:
        vvp_path = build(ROOT / "build" / "rtl", PRESET_CODE, 0, preset_regulator=1, **TRIMS)
        _, cpu = run(deck(vvp_path, folder), folder, "cosim_check", minutes=10)
        waves = read_wrdata(folder / "cosim.txt", PROBES)
        failures, expected = check(waves)
    except (SimulationError, MeasureError, RuntimeError) as error:
        print(f"cosim_check failed: {error}", file=sys.stderr)
        return 1

    codes = [code for code, _ in expected]
    print(f"code range {min(codes)} to {max(codes)} over {UPDATES} updates, "
          f"cpu {cpu:.1f} s", file=sys.stderr)
    print(f"updates = {UPDATES}")
    print(f"mismatches = {failures}")
    print(f"cosim_ok = {int(failures == 0)}")
    return 0 if failures == 0 else 1


if __name__ == "__main__":
    sys.exit(main())
