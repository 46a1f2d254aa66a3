#!/usr/bin/env python3
"""Receiver bench: delay, duty cycle, skew and VDD sensitivity of rx with its real loads."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from habqdll import measure, ngspice  # noqa: E402

EDGE = 25e-12
SOURCE_OHMS = 50
INPUT_LOW = 0.30
INPUT_HIGH = 0.60
SETTLE_CYCLES = 24
RESET_RELEASE = 0.5e-9
MEASURE_CYCLES = 16

# VREG at each input rate, inside the 0.42 to 0.56 V design range of the receiver's output stage
POINTS = [("", 3.2e9, 0.49), ("_2p5g", 2.5e9, 0.42), ("_4g", 4.0e9, 0.56)]

# supply steps of the sensitivity run
# The first step waits 48 cycles. Until then the CK delay still falls as the load supply filter
# settles from the operating point (about 2.4 ns at ss), a curve that the straight trend taken out
# of each step would not follow over the window.
STEP_SETTLE_CYCLES = 48
TREND_EDGES = 8
STEP_MV = 10.0
STEP_EDGE = 25e-12
STEP_WINDOW = 5e-9
# the step back waits two windows, so that the first step's slow tail (the load supply filter) has
# nearly died out under the straight trend fitted before it
STEP_GAP = 10e-9
# 3 ps: at ss the figure came 0.00009 ps/mV below a 2 ps run for about 28% less CPU, which pays for
# the longer settling and gap. At ff, -40 C, 3 ps stopped with "timestep too small" at CKIN_P half a
# nanosecond after the step, so ff keeps 2 ps.
STEP_TIME_STEP = 3e-12
STEP_TIME_STEP_FF = 2e-12


def duty_error_pct(rises, falls):
    """Duty error of a clock in percent: high time over period, less 50, averaged over whole cycles."""
    rises = np.asarray(rises, float)
    falls = np.asarray(falls, float)
    if rises.size < 2 or falls.size < 1:
        raise measure.MeasureError("a duty cycle needs two rising edges and a falling edge")
    highs = []
    for start, end in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > start) & (falls < end)]
        if inside.size != 1:
            raise measure.MeasureError(f"{inside.size} falling edges in the cycle at {start:.4e} s")
        highs.append((inside[0] - start) / (end - start))
    return 100.0 * (float(np.mean(highs)) - 0.5)


def skew(first, second, period):
    """Mean time of each edge in first less the nearest edge in second, which must lie within a quarter period."""
    first = np.asarray(first, float)
    second = np.asarray(second, float)
    if first.size == 0 or second.size == 0:
        raise measure.MeasureError("no edges to compare")
    index = np.clip(np.searchsorted(second, first), 1, second.size - 1) if second.size > 1 else np.zeros(first.size, int)
    before = second[np.maximum(index - 1, 0)]
    after = second[index]
    nearest = np.where(np.abs(first - before) <= np.abs(first - after), before, after)
    difference = first - nearest
    if np.any(np.abs(difference) > period / 4):
        raise measure.MeasureError("an edge has no partner within a quarter period")
    return float(np.mean(difference))


def step_changes(times, values, steps, window, span=TREND_EDGES):
    """Change of a per-edge value after each supply step, per unit of step, signed.

    steps lists (time, size). Each change is the largest departure within window seconds of its step
    from the straight line fitted to the last span values before it, which must lie at least half a
    window after any earlier step.
    """
    times = np.asarray(times, float)
    values = np.asarray(values, float)
    if times.size != values.size:
        raise measure.MeasureError("edge times and values differ in length")
    changes = []
    earliest = -np.inf
    for when, size in steps:
        if size == 0:
            raise measure.MeasureError("a step of zero")
        before = np.nonzero((times < when) & (times >= earliest))[0][-span:]
        after = (times >= when) & (times < when + window)
        if before.size < span or np.count_nonzero(after) < 4:
            raise measure.MeasureError(f"{before.size} edges before and {np.count_nonzero(after)} after the step at "
                                       f"{when:.3e} s, {span} and 4 are needed")
        slope, offset = np.polyfit(times[before] - when, values[before], 1)
        departure = values[after] - (offset + slope * (times[after] - when))
        changes.append(float(departure[np.argmax(np.abs(departure))]) / size)
        earliest = when + window / 2
    return changes


def source_lines(frequency, vdd, vreg, stop, vdd_source=None):
    """Supplies and the differential input clock through its source resistance."""
    period = 1.0 / frequency
    width = period / 2 - EDGE
    lines = [vdd_source or f"Vdd VDD 0 {vdd}",
             f"Vreg VREG 0 {vreg}",
             "Vss VSS 0 0",
             f"Vinp SRCP 0 PULSE({INPUT_LOW} {INPUT_HIGH} {period / 4:.6e} {EDGE} {EDGE} {width:.6e} {period:.6e})",
             f"Vinn SRCN 0 PULSE({INPUT_HIGH} {INPUT_LOW} {period / 4:.6e} {EDGE} {EDGE} {width:.6e} {period:.6e})",
             f"Rsrcp SRCP CKIN_P {SOURCE_OHMS}",
             f"Rsrcn SRCN CKIN_N {SOURCE_OHMS}"]
    return lines


def load_lines(vdd, release=RESET_RELEASE):
    """rx with its next stages: the line on CK and CKB, div16 on CKD."""
    return [
        # the divider starts in reset, because its loop has no stable operating point while CKD
        # sits at mid-supply
        f"Vrstb RSTBS 0 PWL(0 0 {release:.4e} 0 {release + EDGE:.4e} {vdd})",
        "Rrstb RSTBS RSTB 200",
        "Cw_RSTB RSTB VSS {cwire}",
        "xrx CKIN_P CKIN_N CK CKB CKD VDD VREG VSS rx",
        # the line itself, band 0, both trims at code 16
        "xline CK CKB L LB P0 P1 P2 P3 P4 P5 P6 P7 VSS VSS VSS VSS VSS VSS VSS VDD VSS VSS VSS VSS VDD "
        "VREG VSS dline",
        "xdiv CKD RSTB CKDIV VDD VSS div16",
        # comparator clock input equivalent on CKDIV
        "Nlc_p LC CKDIV VDD VDD pmos_rvt nfin=4",
        "Nlc_n LC CKDIV VSS VSS nmos_rvt nfin=4",
        "Cw_LC LC VSS {cwire}",
    ]


def deck(folder, frequency, vdd, vreg, stop, step, vdd_source=None):
    """Parameters of benches/rx.sp for one run. vdd_source is None or a VDD step as (time up, time
    back, volts); VDD itself is the corner's, so vdd must match it."""
    if abs(vdd - ngspice.corner()["vdd"]) > 1e-9:
        raise ngspice.SimulationError(f"the receiver deck runs at the corner's VDD, not {vdd} V")
    up, down, size = vdd_source or (0.0, 0.0, 0.0)
    return dict(freq=frequency, vreg=vreg, tstop=stop, tstep=step, vstep=size, tup=up, tdown=down)


NAMES = ["ckin_p", "ckin_n", "ck", "ckb", "ckd", "ckdiv", "vdd", "vreg"]


def input_edges(wave, edge="rise"):
    t = wave["ckin_p"][0]
    return measure.crossings(t, wave["ckin_p"][1] - wave["ckin_n"][1], 0.0, edge)


def clock_figures(wave, frequency, vreg):
    """Delay to CK, duty error of CK and CK-to-CKB skew over the last measured cycles."""
    period = 1.0 / frequency
    t = wave["ck"][0]
    start = t[-1] - (MEASURE_CYCLES + 0.5) * period
    level = vreg / 2
    ck_rise = measure.crossings(t, wave["ck"][1], level, "rise")
    ck_fall = measure.crossings(t, wave["ck"][1], level, "fall")
    ckb_fall = measure.crossings(t, wave["ckb"][1], level, "fall")
    inputs = input_edges(wave)
    inputs = inputs[inputs >= start]
    delay = measure.delays(inputs, ck_rise, period)
    if delay.size < MEASURE_CYCLES - 1:
        raise measure.MeasureError(f"only {delay.size} CK edges in the measured cycles")
    ck_rise_late = ck_rise[ck_rise >= start]
    return {
        "delay": float(np.mean(delay)),
        "delay_spread": float(np.ptp(delay)),
        "duty": duty_error_pct(ck_rise_late, ck_fall[ck_fall >= start]),
        "skew": skew(ck_rise_late, ckb_fall, period),
    }


def run_point(suffix, frequency, vreg, point):
    folder = ngspice.workdir(f"rx{suffix or '_3p2g'}")
    period = 1.0 / frequency
    stop = (SETTLE_CYCLES + MEASURE_CYCLES + 1) * period
    _, cpu = ngspice.run_deck("rx", folder, deck(folder, frequency, point["vdd"], vreg, stop, 2e-12))
    wave = measure.read_wrdata(folder / "wave.txt", NAMES)
    figures = clock_figures(wave, frequency, vreg)
    print(f"rx{suffix}: {figures}, cpu {cpu:.1f} s", file=sys.stderr)
    return figures, cpu


def run_sensitivity(point):
    """CK delay after a +10 mV step on VDD and the -10 mV step back, 3.2 GHz, VREG 0.49 V."""
    frequency, vreg = 3.2e9, 0.49
    period = 1.0 / frequency
    vdd = point["vdd"]
    first = STEP_SETTLE_CYCLES * period
    second = first + STEP_GAP
    stop = second + STEP_WINDOW
    folder = ngspice.workdir("rx_vdd_step")
    step = STEP_TIME_STEP_FF if point["name"] == "ff" else STEP_TIME_STEP
    values = deck(folder, frequency, vdd, vreg, stop, step, (first, second, STEP_MV * 1e-3))
    _, cpu = ngspice.run_deck("rx", folder, values, "rx_vdd_step")
    wave = measure.read_wrdata(folder / "wave.txt", NAMES)
    t = wave["ck"][0]
    inputs = input_edges(wave)
    inputs = inputs[inputs > SETTLE_CYCLES * period]
    ck_rise = measure.crossings(t, wave["ck"][1], vreg / 2, "rise")
    delay = measure.delays(inputs, ck_rise, period)
    times = inputs[:delay.size]
    changes = step_changes(times, delay * 1e12, [(first, STEP_MV), (second, -STEP_MV)], STEP_WINDOW)
    value = max(abs(change) for change in changes)
    print(f"rx supply step: {changes[0]:+.5f} ps/mV up, {changes[1]:+.5f} ps/mV down, cpu {cpu:.1f} s",
          file=sys.stderr)
    return value, cpu


# supply step: two runs from the operating point at nominal VDD, which moves by -10 and +10 mV at
# 1.5 ns, after the start-up transient. Both runs are the same deck until then, so their CK delays
# agree there, and the largest difference within eight cycles after the move is the step's answer.
# At ff it peaks about 0.9 ns after the move and then falls by a fifth with the VDD-side loads' time
# constant; at tt it rises to within 2% of its final value in 1.65 ns.
SUPPLY_STEP_MV = 10.0
SUPPLY_MOVE = 1.5e-9
SUPPLY_CYCLES = 8
SUPPLY_TIME_STEP = 2e-12
SUPPLY_AGREEMENT = 0.02


def cycle_delays(wave, level, start, period):
    """Input edge times after start and the CK rising delay of each."""
    t = wave["ck"][0]
    inputs = input_edges(wave)
    inputs = inputs[inputs > start]
    delay = measure.delays(inputs, measure.crossings(t, wave["ck"][1], level, "rise"), period)
    return inputs[:delay.size], delay


def step_sensitivity(low, high, change, move, agreement=SUPPLY_AGREEMENT):
    """CK delay change per volt of VDD: the largest difference of matched (edge times, delays) of the
    low and high runs after the move, signed, over the change in VDD between them.

    Before the move the runs must agree within agreement of that difference.
    """
    (times_low, delay_low), (times_high, delay_high) = low, high
    count = min(times_low.size, times_high.size)
    if not change > 0:
        raise measure.MeasureError("the supply change must be positive")
    if np.any(np.abs(times_low[:count] - times_high[:count]) > 1e-13):
        raise measure.MeasureError("the two runs' input edges do not match")
    times = np.asarray(times_low[:count])
    difference = np.asarray(delay_high[:count]) - np.asarray(delay_low[:count])
    before, after = difference[times < move], difference[times >= move]
    if before.size < 2 or after.size < 4:
        raise measure.MeasureError(f"{before.size} cycles before and {after.size} after the move, 2 and 4 are needed")
    peak = float(after[np.argmax(np.abs(after))])
    if np.max(np.abs(before)) > agreement * abs(peak):
        raise measure.MeasureError(f"the runs differ by {np.max(np.abs(before)) * 1e12:.4f} ps before the move, "
                                   f"against {peak * 1e12:.4f} ps after it")
    return peak / change


def supply_loads():
    """rx with the line on CK and CKB as load_lines has it, and on CKD the gate pairs of the divider's
    first stage in place of the divider."""
    lines = [line for line in load_lines(0.0) if line.split()[0].lower() in ("xrx", "xline")]
    return lines + ["Nckd_n CKDX CKD VSS VSS nmos_rvt nfin=5",
                    "Nckd_p CKDX CKD VDD VDD pmos_rvt nfin=4",
                    "Cw_CKDX CKDX VSS {cwire}",
                    "Nckx_n CKDY CKDX VSS VSS nmos_rvt nfin=2",
                    "Nckx_p CKDY CKDX VDD VDD pmos_rvt nfin=2",
                    "Cw_CKDY CKDY VSS {cwire}"]


def supply_deck(folder, frequency, vdd, vreg, stop, step, supply):
    """One run of the supply step: VDD moves from nominal to supply at SUPPLY_MOVE."""
    source = f"Vdd VDD 0 PWL(0 {vdd} {SUPPLY_MOVE:.4e} {vdd} {SUPPLY_MOVE + STEP_EDGE:.4e} {supply:.6g})"
    lines = [f"* rx supply step, VDD to {supply:.6g} V"] + ngspice.header(folder)
    lines += source_lines(frequency, vdd, vreg, stop, source) + supply_loads()
    lines += [".options method=trap rshunt=1e10",
              ".control",
              f"tran {step:.3e} {stop:.6e} 0 {step:.3e}",
              "wrdata wave.txt v(CKIN_P) v(CKIN_N) v(CK)",
              "echo habqdll_done",
              ".endc",
              ".end"]
    return "\n".join(lines)


def supply_sensitivity(folder, vdd, vreg, frequency=3.2e9, step=SUPPLY_TIME_STEP):
    """CK delay change per volt of VDD for a step, with the line as load (s/V), and the CPU seconds.

    The divider is left out: at ff, -40 C, its reset node found an operating point at some VDD and
    VREG pairs and not at others (VREG 0.4466 V at VDD 0.725 V, not at 0.735 V).
    """
    from benches import detector

    period = 1.0 / frequency
    stop = SUPPLY_MOVE + (SUPPLY_CYCLES + 0.5) * period
    runs, cpu, start = [], 0.0, None
    for name, sign in (("low", -1), ("high", 1)):
        text = supply_deck(folder, frequency, vdd, vreg, stop, step, vdd + sign * SUPPLY_STEP_MV * 1e-3)
        # both runs start from the same operating point, so the second takes the first's as its
        # Newton start, which saves the gmin and source stepping
        if start:
            text = detector.with_nodesets(text, start)
        _, seconds = ngspice.run(text, folder, f"rx_supply_{name}", minutes=20)
        if start is None:
            try:
                start = detector.initial_solution((Path(folder) / f"rx_supply_{name}.log").read_text())
            except (OSError, measure.MeasureError) as error:
                print(f"rx: {error}; the second supply run finds its own operating point", file=sys.stderr)
                start = {}
        cpu += seconds
        wave = measure.read_wrdata(Path(folder) / "wave.txt", ["ckin_p", "ckin_n", "ck"])
        # at ss the first CK edge comes 0.76 ns into the run, so the two cycles before the move are read
        runs.append(cycle_delays(wave, vreg / 2, SUPPLY_MOVE - 2 * period, period))
    return step_sensitivity(*runs, 2 * SUPPLY_STEP_MV * 1e-3, SUPPLY_MOVE), cpu


def main():
    point = ngspice.corner()
    results = {}
    total = 0.0
    try:
        for suffix, frequency, vreg in POINTS:
            figures, cpu = run_point(suffix, frequency, vreg, point)
            total += cpu
            results[f"rx_delay_ps{suffix}"] = figures["delay"] * 1e12
            results[f"rx_duty_error_pct{suffix}"] = figures["duty"]
            results[f"rx_skew_ps{suffix}"] = figures["skew"] * 1e12
        sensitivity, cpu = run_sensitivity(point)
        total += cpu
        results["rx_vdd_sensitivity_ps_per_mv"] = sensitivity
    except (ngspice.SimulationError, measure.MeasureError) as error:
        print(f"rx bench failed: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.4g}")
    print(f"rx_cpu_s = {total:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
