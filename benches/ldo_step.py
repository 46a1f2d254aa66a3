#!/usr/bin/env python3
"""Regulator step bench: VREG response to one-LSB code steps, the headroom of the pass device at code 127, and the settling of the largest band search steps under the line."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from habqdll import measure, model, ngspice  # noqa: E402
import psrr  # noqa: E402
import rdac  # noqa: E402

# a segment boundary and back in the middle of the range, and the top code
RUNS = {"mid": [63, 64, 63], "top": [126, 127]}
FIRST_STEP = 24e-9
SPACING = 30e-9
BAND = 0.1
BEFORE = 2e-9

# each window stops 1 ns short of the next select edge, which the clock averaging smears
GUARD = 1e-9


def period_average(t, v, period):
    """Moving average of v over one period on a uniform grid, which removes the clock ripple.

    Returns the grid times (the window centres) and the averages.
    """
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    if t.size != v.size or t.size < 2 or not np.all(np.isfinite(v)) or np.any(np.diff(t) < 0):
        raise measure.MeasureError("averaging needs matching finite arrays with rising time")
    if not period > 0 or t[-1] - t[0] < 2 * period:
        raise measure.MeasureError("averaging needs a positive period and two periods of waveform")
    per_period = 64
    step = period / per_period
    grid = np.arange(t[0], t[-1], step)
    values = np.interp(grid, t, v)
    averages = np.convolve(values, np.ones(per_period) / per_period, mode="valid")
    return grid[:averages.size] + period / 2 - step / 2, averages


def step_response(t, v, start, end, band=BAND, before=BEFORE):
    """Settling time into band times the step, overshoot in percent of the step, and the step, for a step at start."""
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    ahead = (t >= start - before) & (t < start)
    if np.count_nonzero(ahead) < 2:
        raise measure.MeasureError("no waveform ahead of the step")
    initial = float(np.mean(v[ahead]))
    inside = (t >= start) & (t <= end)
    tail = inside & (t >= end - 0.1 * (end - start))
    if np.count_nonzero(tail) < 2:
        raise measure.MeasureError("no waveform at the end of the step window")
    size = float(np.mean(v[tail])) - initial
    if size == 0:
        raise measure.MeasureError("the step has no size")
    settle, final = rdac.settling_time(t, v, start, end, band * abs(size))
    beyond = np.max((v[inside] - final) * np.sign(size))
    overshoot = 100.0 * max(float(beyond), 0.0) / abs(size)
    return settle, overshoot, size


def deck(codes, stop):
    """Parameters of benches/ldo_step.sp for a run of two or three codes."""
    if len(codes) not in (2, 3):
        raise measure.MeasureError(f"the step deck takes two or three codes, not {len(codes)}")
    last = codes[2] if len(codes) == 3 else codes[1]
    return dict(c0=codes[0], c1=codes[1], c2=last, first=FIRST_STEP, spacing=SPACING, tstop=stop)


def smooth(wave):
    """VREG and VREF with the clock ripple averaged out when the line is the load."""
    if not psrr.line_present():
        return wave
    return {name: period_average(t, v, 1 / psrr.CLOCK_HZ) for name, (t, v) in wave.items()}


# band search at the fast edge: band 0 from its fast guard to its slow guard, then band 1 at its
# fast guard, one update apart being the shortest case
SEARCH_HZ = 4.0e9
SEARCH_CODES = [121, 6, 121]
SEARCH_BT1 = [False, False, True]
SEARCH_FIRST = 5e-9
SEARCH_SPACING = 20e-9
SEARCH_STEP = "3p"
SEARCH_RETRY = "2p"
UPDATE_CYCLES = 16
IGNORED_UPDATES = 4
VREG_BAND = 0.22e-3
DELAY_BAND = 0.1e-12
# the detector filter's two time constants, read from the committed tt fit (habqdll/params/tt.json)
FILTER_TAUS = tuple(model.load_corner("tt").filter_taus_s)
FILTER_HOLD = 20e-9


def updates(seconds, frequency):
    """A time in CKDIV updates of UPDATE_CYCLES input cycles."""
    return seconds * frequency / UPDATE_CYCLES


def updates_to_seconds(count, frequency):
    return count * UPDATE_CYCLES / frequency


def settle_time(t, v, start, end, band):
    """Time after start at which v comes within band of its final value and stays there, with the
    final value (the mean over the last tenth of the window)."""
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    if t.size != v.size or t.size < 2 or not np.all(np.isfinite(t)) or np.any(np.diff(t) <= 0):
        raise measure.MeasureError("settling needs matching finite arrays with rising time")
    return rdac.settling_time(t, v, start, end, band)


def two_pole(t, v, taus=FILTER_TAUS, step=2e-12):
    """v held between its samples and passed through two first-order poles, starting settled at v[0]."""
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    if t.size != v.size or t.size < 2 or not np.all(np.isfinite(v)) or np.any(np.diff(t) <= 0):
        raise measure.MeasureError("the filter needs matching finite arrays with rising time")
    if len(taus) != 2 or min(taus) <= 0:
        raise measure.MeasureError(f"the filter needs two positive time constants, not {taus}")
    grid = np.arange(t[0], t[-1], step)
    held = v[np.searchsorted(t, grid, side="right") - 1]
    out = np.empty_like(held)
    first = second = held[0]
    decay = [np.exp(-step / tau) for tau in taus]
    for k, value in enumerate(held):
        first = value + (first - value) * decay[0]
        second = first + (second - first) * decay[1]
        out[k] = second
    return grid, out


def cycle_delays(wave, period):
    """Rising L to P2 delay of every cycle, each at the time of its L edge, at half the period-averaged VREG."""
    t, vreg = wave["vreg"]
    centres, average = period_average(t, vreg, period)
    level = 0.5 * np.interp(t, centres, average)
    edges = measure.crossings(t, wave["l"][1] - level, 0.0, "rise")
    arrivals = measure.crossings(t, wave["p2"][1] - level, 0.0, "rise")
    edges = edges[edges < arrivals[-1]] if arrivals.size else edges
    delays = measure.delays(edges, arrivals, period)
    if delays.size < 8:
        raise measure.MeasureError(f"only {delays.size} L to P2 delays")
    return edges[:delays.size], delays


def search_deck(folder, vdd, preset, step=SEARCH_STEP):
    """The line at 4 GHz from its band 0, code 121 preset through the steps of band search, with BT1
    and the DAC selects from 100 ohm drivers."""
    from benches import band as bandbench
    from benches import model as modelbench
    free = sorted(set(preset) - bandbench.DRIVEN)
    skip = ("Vsb", "Vfb", "Vbt", ".param bt")
    lines = ["* band search steps under the line"] + ngspice.header(folder)
    lines += [line for line in bandbench.common_lines(vdd, SEARCH_HZ) if not line.startswith(skip)]
    lines += rdac.sequence_select_lines(SEARCH_CODES, SEARCH_FIRST, SEARCH_SPACING)

    points = ["0 0"]
    for k in range(1, len(SEARCH_BT1)):
        if SEARCH_BT1[k] != SEARCH_BT1[k - 1]:
            start = SEARCH_FIRST + (k - 1) * SEARCH_SPACING
            levels = ["{vdd}" if high else "0" for high in SEARCH_BT1[k - 1:k + 1]]
            points += [f"{start:.6g} {levels[0]}", f"{start + rdac.EDGE:.6g} {levels[1]}"]
    lines += [f"V_BT1 D_BT1 0 PWL({' '.join(points)})", f"R_BT1 BT1 D_BT1 {rdac.DRIVER_OHMS}",
              f"R_BT2 BT2 0 {rdac.DRIVER_OHMS}", f"R_BT3 BT3 0 {rdac.DRIVER_OHMS}"]

    lines += modelbench.line_lines(16, 16)
    lines += [".ic " + " ".join(f"v({node})={preset[node]:.6g}" for node in free)]
    lines += [".ic " + " ".join(f"v({net})={value:.6g}" for net, value in bandbench.tap_start(preset["vreg"]).items())]
    stop = SEARCH_FIRST + (len(SEARCH_CODES) - 1) * SEARCH_SPACING
    lines += [".options method=trap", ".control", f"tran {step} {stop:g} 0 {step} uic",
              "wrdata search.txt v(VREG) v(VREF) v(L) v(P2)", "echo habqdll_done", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def tail_slope(t, v, start, end):
    """Slope of v over the last tenth of [start, end], where its final value is read."""
    t = np.asarray(t, float)
    tail = (t >= end - 0.1 * (end - start)) & (t <= end)
    if np.count_nonzero(tail) < 3:
        raise measure.MeasureError("too few points to read the drift at the end of the window")
    return float(np.polyfit(t[tail] - end, np.asarray(v, float)[tail], 1)[0])


def filtered_settle(edges, delays, start, end, final, held=FILTER_HOLD):
    """Settling of the detector filter's output from the delay record before end, with the settled
    delay held after it, and the output's error from final at the first counted decision."""
    window = (edges >= start - GUARD) & (edges < end)
    times = np.append(edges[window], end + held)
    values = np.append(delays[window], final)
    grid, output = two_pole(times, values)
    settle, _ = settle_time(grid, output, start, grid[-1], DELAY_BAND)
    counted = start + updates_to_seconds(IGNORED_UPDATES, SEARCH_HZ)
    return settle, float(np.interp(counted, grid, output)) - final


def search_steps(wave, period=1 / SEARCH_HZ):
    """Settling of VREG, the cycle delay and the detector filter after each change of the search record."""
    t, vreg = wave["vreg"]
    centres, average = period_average(t, vreg, period)
    edges, delays = cycle_delays(wave, period)
    results = []
    for k in range(1, len(SEARCH_CODES)):
        start = SEARCH_FIRST + (k - 1) * SEARCH_SPACING
        end = start + SEARCH_SPACING - GUARD
        ahead = (edges >= start - GUARD) & (edges < start)
        if np.count_nonzero(ahead) < 2:
            raise measure.MeasureError("no delays ahead of the change")
        vreg_time, vreg_final = settle_time(centres, average, start, end, VREG_BAND)
        delay_time, delay_final = settle_time(edges, delays, start, end, DELAY_BAND)
        filter_time, residual = filtered_settle(edges, delays, start, end, delay_final)
        results.append({"vreg_s": vreg_time, "delay_s": delay_time, "filter_s": filter_time,
                        "residual_s": residual, "vreg_final": vreg_final, "delay_final": delay_final,
                        "vreg_drift": tail_slope(centres, average, start, end),
                        "delay_drift": tail_slope(edges, delays, start, end),
                        "vreg_step": vreg_final - float(np.interp(start - GUARD / 2, centres, average)),
                        "delay_step": delay_final - float(np.mean(delays[ahead]))})
    return results


def band_steps(folder):
    """Settling after the largest band search steps at 4 GHz, and the CPU seconds."""
    from benches import band as bandbench
    from benches import model as modelbench
    started = ngspice.total_cpu()
    vdd = ngspice.corner()["vdd"]
    ngspice.run(modelbench.preset_deck(folder, vdd, SEARCH_HZ, [(0, SEARCH_CODES[0])]), folder, "preset_search",
                minutes=10)
    preset = bandbench.read_presets(folder / "preset_search.log", vdd, 1)[0]
    for step in (SEARCH_STEP, SEARCH_RETRY):
        try:
            ngspice.run(search_deck(folder, vdd, preset, step), folder, "search", minutes=20)
            break
        except ngspice.SimulationError as error:
            if "too small" not in str(error).lower() or step == SEARCH_RETRY:
                raise
            print(f"ldo_step: the search deck stopped with a time step too small, again at {SEARCH_RETRY}",
                  file=sys.stderr)
    wave = measure.read_wrdata(folder / "search.txt", ["vreg", "vref", "l", "p2"])
    return search_steps(wave), ngspice.total_cpu() - started


def step_figures(steps, frequency=SEARCH_HZ):
    """Worst settling over the band search steps, in ns and in updates."""
    if not steps:
        raise measure.MeasureError("no band search steps")
    plant = max(max(step["vreg_s"], step["delay_s"]) for step in steps)
    detector = max(step["filter_s"] for step in steps)
    return {"band_step_vreg_ns": 1e9 * max(step["vreg_s"] for step in steps),
            "band_step_delay_ns": 1e9 * max(step["delay_s"] for step in steps),
            "band_step_settle_updates": updates(plant, frequency),
            "band_step_detector_updates": updates(detector, frequency),
            "band_step_residual_ps": 1e12 * max(abs(step["residual_s"]) for step in steps),
            "band_step_vreg_drift_uv_per_ns": 1e-3 * max(abs(step["vreg_drift"]) for step in steps),
            "band_step_delay_drift_ps_per_update": 1e12 * updates_to_seconds(1, frequency) * max(
                abs(step["delay_drift"]) for step in steps)}


def report_band_steps():
    names = ["code 121 to 6 in band 0", "band 0 to 1, code 6 to 121"]
    try:
        steps, cpu = band_steps(ngspice.workdir("band_steps"))
        figures = step_figures(steps)
    except (ngspice.SimulationError, measure.MeasureError) as error:
        print(f"ldo_step band steps failed: {error}", file=sys.stderr)
        return 1
    for name, step in zip(names, steps):
        print(f"ldo_step: {name}: VREG {1e3 * step['vreg_step']:+.2f} mV to {step['vreg_final']:.4f} V, settled "
              f"in {1e9 * step['vreg_s']:.2f} ns; L to P2 {1e12 * step['delay_step']:+.2f} ps to "
              f"{1e12 * step['delay_final']:.2f} ps, settled in {1e9 * step['delay_s']:.2f} ns; filter output "
              f"settled in {1e9 * step['filter_s']:.2f} ns, {1e12 * step['residual_s']:+.3f} ps off at the first "
              f"counted decision; drift at the end {1e-3 * step['vreg_drift']:+.1f} uV/ns on VREG, "
              f"{1e6 * step['delay_drift']:+.2f} fs/ns on the delay", file=sys.stderr)
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    print(f"band_step_cpu_s = {cpu:.1f}")
    return 0


def main(argv=None):
    args = ngspice.bench_arguments(sys.argv[1:] if argv is None else argv)
    if args not in ([], ["--band-steps"]):
        raise SystemExit("usage: ldo_step.py [--band-steps] [--params DIR [--deck DECK]]")
    if args:
        return report_band_steps()
    return max(regulator_steps(), report_band_steps())


def regulator_steps():
    folder = ngspice.workdir("ldo_step")
    settles, overshoots = [], []
    figures = {}
    total = 0.0
    print(f"ldo_step: load is the {psrr.load_description()}", file=sys.stderr)
    try:
        for name, codes in RUNS.items():
            state, cpu_op = rdac.joint_state(folder, codes[0], psrr.start_ohms())
            stop = FIRST_STEP + (len(codes) - 1) * SPACING
            start, _ = psrr.transient_start(state)
            _, cpu = ngspice.run_deck("ldo_step", folder, deck(codes, stop), name, {"start.inc": "\n".join(start)},
                                      minutes=30)
            total += cpu + cpu_op
            wave = smooth(measure.read_wrdata(folder / "step.txt", ["vdd", "vreg", "vref"]))
            for k in range(1, len(codes)):
                start = FIRST_STEP + (k - 1) * SPACING
                end = start + SPACING - GUARD
                settle, overshoot, size = step_response(*wave["vreg"], start, end)
                _, _, reference = step_response(*wave["vref"], start, end)
                settles.append(settle)
                overshoots.append(overshoot)
                print(f"ldo_step: code {codes[k - 1]} to {codes[k]}: VREF {1e3 * reference:+.3f} mV, "
                      f"VREG {1e3 * size:+.3f} mV, settles in {1e9 * settle:.2f} ns, overshoot {overshoot:.1f} %",
                      file=sys.stderr)
                if name == "top":
                    figures["ldo_step_gain_top"] = size / reference
            if name == "top":
                t, vreg = wave["vreg"]
                t_vdd, vdd = wave["vdd"]
                tail = (t >= stop - 0.1 * SPACING - GUARD) & (t <= stop - GUARD)
                figures["ldo_headroom_mv"] = 1e3 * float(np.mean(np.interp(t[tail], t_vdd, vdd) - vreg[tail]))
            print(f"ldo_step: run {name}, cpu {cpu + cpu_op:.1f} s", file=sys.stderr)
    except (ngspice.SimulationError, measure.MeasureError) as error:
        print(f"ldo_step bench failed: {error}", file=sys.stderr)
        return 1
    figures["ldo_settle_ns"] = 1e9 * max(settles)
    figures["ldo_overshoot_pct"] = max(overshoots)
    for name in ["ldo_settle_ns", "ldo_overshoot_pct", "ldo_headroom_mv", "ldo_step_gain_top"]:
        print(f"{name} = {figures[name]:.4g}")
    print(f"ldo_step_cpu_s = {total:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
