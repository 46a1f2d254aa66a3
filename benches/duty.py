#!/usr/bin/env python3
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from habqdll import calibration, measure, ngspice  # noqa: E402
from habqdll.calibration import CalibrationError  # noqa: E402
from habqdll.measure import MeasureError  # noqa: E402
from benches import comparator, detector  # noqa: E402

PERIOD = detector.PERIOD
EDGE = detector.EDGE
START = 0.1e-9
ERRORS_PS = (-3.0, 3.0)
SEEDS = tuple(range(1, 13))
# the duty seeds keep 5 ns, the length their mean error was measured with
SEED_STOP = 5e-9
SEED_ERROR_PS = 3.0
# The mean of both polarities is read to a few hundredths of a picosecond, while a 4 ps step moves
# a settled level by up to 2.6% with the other channels' edges in the deck: at tt, +3 ps and 4 ps
# the nominal deck settled at 9.926 mV and a seed deck of the same cells at 9.583 mV, which read the
# mean 0.10 ps low, and with 2 ps they settled at 9.619 and about 9.61 mV (1 ps: 9.675 and about
# 9.67). The mismatch bench's decks, nominal and seeds, therefore run with 2 ps.
SEED_STEP = 2e-12
POLARITIES = {"D": "duty", "I": "duty_inverted"}


def clock_pulse(delay, high_ps, inverted=False):
    """Clock of one period with the given high time, rising at delay (falling, when inverted)."""
    low, high = ("{vreg}", "0") if inverted else ("0", "{vreg}")
    width = PERIOD / 2 + high_ps * 1e-12 - EDGE
    return f"pulse({low} {high} {delay:.4e} {EDGE} {EDGE} {width:.4e} {PERIOD:.4e})"


def channel(name, polarity, error_ps, cells, vreg, state=None, running=False):
    """Selector and mixer in duty mode, L/LB and P4/P0 from line-like drivers.

    L is high error_ps longer than half a period, and P4 follows it half a period later with the
    same high time, as the line passes it on. The filter starts from state (common mode,
    difference), by default at VREG/2. A running channel's clocks start on their waveforms and its
    filter takes no start, for a deck that starts from a whole running state.
    """
    common, difference = state or (vreg / 2, 0.0)
    selector, mixer = cells
    # a running channel's clocks start a period earlier, so that they are on their waveforms at time 0
    early = START - (PERIOD if running else 0.0)
    late = early + PERIOD / 2
    sources = {"L": clock_pulse(early, error_ps), "LB": clock_pulse(early, error_ps, True),
               "P4": clock_pulse(late, error_ps), "P0": clock_pulse(late, error_ps, True)}
    lines = []
    for signal, shape in sources.items():
        if running:
            lines.append(f"V{name}{signal} S{name}{signal} 0 {shape}")
        else:
            lines += detector.clock_source(f"V{name}{signal}", f"S{name}{signal}", shape,
                                           1 if signal in ("L", "P4") else -1)
        lines += detector.driver(f"D{name}{signal}", f"{name}{signal}", f"S{name}{signal}")
    lines += detector.select_lines(name, POLARITIES[polarity])
    controls = " ".join(f"{name}{select}" for select in detector.SELECTS)
    lines += [f"X{name}S {name}L {name}LB 0 VREG {name}P4 {name}P0 {controls} "
              f"{name}LO {name}LOB {name}RF {name}RFB VREG 0 {selector}",
              f"X{name}M {name}LO {name}LOB {name}RF {name}RFB 0 {name}MP {name}MN VREG 0 {mixer}",
              f"X{name}F {name}MP {name}MN {name}FP {name}FN 0 lpf"]
    if not running:
        lines.append(f".ic v({name}FP)={common + difference / 2:.5f} v({name}FN)={common - difference / 2:.5f} "
                     f"v(X{name}F.MP)={common + difference / 2:.5f} v(X{name}F.MN)={common - difference / 2:.5f}")
    return lines


# The clock sources start at VREG/2, which leaves drivers, selector and LO buffer at their threshold.
# At ss, -40 C no operating point is found there, so a deck whose operating point fails runs once more
# with the sources starting at their rails.
MID_RAIL_START = re.compile(r"pwl\(0 \{-?vreg/2\} [-+0-9.e]+ 0\)")


def run(folder, vreg, name, channels, subcircuits, stop, fit_start, initial=None, keep_state=False,
        step=detector.MISMATCH_STEP):
    """Settling records of every channel's filter output in mV, its last common mode, and the CPU.

    initial is a whole running state from which the deck starts, and keep_state writes the deck's
    own last point to NAME_state.raw.
    """
    text, vectors = detector.front_deck(folder, vreg, channels, subcircuits, stop, f"{name}.txt",
                                        state_file=f"{name}_state.raw" if keep_state else None, step=step)
    if initial:
        text = detector.with_state(text, initial)
    try:
        cpu = comparator.run_deck(text, folder, name)
    except ngspice.SimulationError as error:
        if not ngspice.operating_point_failed(error) or not MID_RAIL_START.search(text):
            raise
        print(f"duty: {name}: the operating point failed, again with the clocks starting at their rails",
              file=sys.stderr)
        cpu = comparator.run_deck(MID_RAIL_START.sub("0", text), folder, name)
    wave = measure.read_wrdata(folder / f"{name}.txt", vectors)
    records, common = {}, {}
    for key in channels:
        t, positive = wave[f"{key}FP"]
        negative = wave[f"{key}FN"][1]
        times, means = detector.period_means(t, positive - negative, START, PERIOD, stop)
        inside = times > fit_start
        records[key] = (times[inside], means[inside] * 1e3)
        common[key] = detector.window_mean(t, 0.5 * (positive + negative), stop - PERIOD, stop)
    return records, common, cpu


def slope(levels, polarity):
    """Least-squares slope in mV per ps of one polarity's output against the high-time error."""
    errors = np.array(ERRORS_PS)
    outputs = np.array([levels[f"{polarity}{k}"] for k in range(len(ERRORS_PS))])
    return float(np.polyfit(errors, outputs, 1)[0])


def renamed_nodes(values, source, target):
    """The node voltages of channel source among values, under the names they take in channel target.

    Every node of a channel is its name, possibly after one letter (S, V, D or X), and then a
    signal or instance name that begins with a letter.
    """
    pattern = re.compile(rf"([svdx]?){re.escape(source.lower())}([a-z].*)")
    renamed = {}
    for node, value in values.items():
        match = pattern.fullmatch(node.lower())
        if match:
            renamed[match.group(1) + target.lower() + match.group(2)] = value
    if not renamed:
        raise MeasureError(f"no node of channel {source} in the initial solution")
    return renamed


def mismatch_levels(folder, vreg, running, known):
    """Settled outputs of every seed in both polarities at the known error, and the CPU.

    running is the nominal deck's last point, a whole number of periods after time 0. Each seed
    channel starts from its nominal channel's state there, so that only the seed's own deviation
    settles.
    """
    channels, subcircuits, initial = {}, [], {}
    for seed in SEEDS:
        texts, names = detector.seed_cells(seed, {"sacomp": None})
        subcircuits += texts
        for polarity in POLARITIES:
            key = f"M{seed}{polarity}"
            channels[key] = channel(key, polarity, SEED_ERROR_PS, (names["dsel"], names["mixer"]), vreg,
                                    running=True)
            initial.update(renamed_nodes(running, f"{polarity}{known}", key))
    records, _, cpu = run(folder, vreg, "seeds", channels, subcircuits, SEED_STOP, detector.FIT_START, initial,
                          step=SEED_STEP)
    return detector.detector_levels(records, detector.joint_time_constants(list(records.values()))), cpu


def gain_and_buffer(folder, vreg, stop, fit_start, name="duty_gain"):
    """Duty gain in mV per ps, the buffer term in mV and the CPU, from the nominal cells at a line
    supply, one channel of each polarity at the known error.

    The direct polarity reads S e + b and the inverted one -S e + b, so half their difference over e
    is the gain and half their sum the buffer term.
    """
    known = ERRORS_PS.index(SEED_ERROR_PS)
    channels = {f"{polarity}{known}": channel(f"{polarity}{known}", polarity, SEED_ERROR_PS, ("dsel", "mixer"), vreg)
                for polarity in POLARITIES}
    records, _, cpu = run(folder, vreg, name, channels, [], stop, fit_start)
    levels = detector.detector_levels(records, detector.joint_time_constants(list(records.values())))
    return duty_terms(levels[f"D{known}"], levels[f"I{known}"], SEED_ERROR_PS), cpu


def duty_terms(direct, inverted, error_ps):
    """Gain in mV per ps and buffer term in mV from both polarities' outputs (mV) at a positive error."""
    if not error_ps > 0:
        raise MeasureError("the known high-time error must be positive")
    if not direct > 0 or not inverted < 0:
        raise MeasureError(f"duty outputs {direct:+.3f} (direct) and {inverted:+.3f} mV (inverted) for "
                           f"{error_ps:+g} ps: the direct one must read positive and the inverted one negative")
    return {"gain_mv_per_ps": (direct - inverted) / (2 * error_ps), "buffer_mv": 0.5 * (direct + inverted),
            "direct_mv": direct, "inverted_mv": inverted}


def main(argv=None):
    """Nominal slope, sign and reading at the corner; with --seeds, the mismatch seeds' mean error.

    The seeds run as a bench of their own (duty_mismatch, at tt), so that a run of the nominal part
    alone, such as the duty_polarity fault's, does not pay for them.
    """
    args = sys.argv[1:] if argv is None else argv
    if args not in ([], ["--seeds"]):
        raise ValueError(f"duty: unknown arguments {' '.join(args)}; the only option is --seeds")
    seeds = args == ["--seeds"]
    point = ngspice.corner()
    vreg = detector.VREG_FRACTION[point["name"]] * point["vdd"]
    folder = ngspice.workdir("duty_mismatch" if seeds else "duty")

    # nominal cells: slope, sign and the reading at a known error; the seeds start from their state
    channels = {f"{polarity}{k}": channel(f"{polarity}{k}", polarity, error, ("dsel", "mixer"), vreg)
                for polarity in POLARITIES for k, error in enumerate(ERRORS_PS)}
    records, common, cpu = run(folder, vreg, "nominal", channels, [], detector.NOMINAL_STOP,
                               detector.NOMINAL_FIT_START, keep_state=seeds,
                               step=SEED_STEP if seeds else detector.MISMATCH_STEP)
    levels = detector.detector_levels(records, detector.joint_time_constants(list(records.values())))
    direct, inverted = slope(levels, "D"), slope(levels, "I")
    known = ERRORS_PS.index(SEED_ERROR_PS)

    if seeds:
        running = detector.running_state(folder / "nominal_state.raw", detector.NOMINAL_STOP)
        seed_levels, seconds = mismatch_levels(folder, vreg, running, known)
        cpu += seconds
        single, both = [], []
        for seed in SEEDS:
            mean, first, second = calibration.duty_reading(seed_levels[f"M{seed}D"], seed_levels[f"M{seed}I"],
                                                           direct)
            single += [first - SEED_ERROR_PS, second - SEED_ERROR_PS]
            both.append(mean - SEED_ERROR_PS)
            print(f"duty: seed {seed} direct {first:.3f} inverted {second:.3f} mean {mean:.3f} ps", file=sys.stderr)
        print(f"duty_single_error_ps = {calibration.figure(single):.3f}")
        print(f"duty_mean_error_ps = {calibration.figure(both):.3f}")
        print(f"duty_cpu_s = {cpu:.1f}")
        return 0

    # the comparator at code 64 on each settled output, at the filter's common mode
    probes = {key: ("sacomp", calibration.CENTRE) for key in channels}
    read, seconds = detector.comparator_decisions(folder, point["vdd"], float(np.mean(list(common.values()))),
                                                  probes, {key: levels[key] * 1e-3 for key in channels}, [],
                                                  "decisions")
    cpu += seconds
    decisions = list(channels)
    listing = ", ".join(f"{key} {value:.3f}" for key, value in sorted(levels.items()))
    print(f"duty: filter outputs in mV {listing}", file=sys.stderr)
    print(f"duty_slope_mv_per_ps = {direct:.3f}")
    print(f"duty_inverted_slope_mv_per_ps = {inverted:.3f}")
    expected = {key: int(levels[key] > 0) for key in decisions}
    sign_ok = direct > 0 and inverted < 0 and all(read[key] == expected[key] for key in decisions)
    print(f"duty_sign_ok = {int(sign_ok)}")

    mean, first, second = calibration.duty_reading(levels[f"D{known}"], levels[f"I{known}"], direct)
    print(f"duty_direct_reading_ps = {first:.3f}")
    print(f"duty_inverted_reading_ps = {second:.3f}")
    print(f"duty_mean_reading_ps = {mean:.3f}")
    print(f"duty_cpu_s = {cpu:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (MeasureError, CalibrationError, ngspice.SimulationError, ValueError) as error:
        print(f"duty: {error}", file=sys.stderr)
        sys.exit(1)
