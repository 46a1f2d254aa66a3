#!/usr/bin/env python3
"""Detector slopes of the whole IP along the loop's path, against the detector bench's path slopes."""

import math
import os
import pickle
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from habqdll import calibration, controls, measure, model, ngspice, rawfile  # noqa: E402
from benches import detector, loop  # noqa: E402

FREQUENCY = loop.FREQUENCY
PERIOD = loop.PERIOD
MODES = ("normal", "swap")
CODE_STEP = 4
TRIM = loop.CENTRE_TRIM
# the six calibration runs go at once
WORKERS = 6
# The uic start leaves a fast transient that two time constants do not follow before about 5 ns, so
# the fit starts there. Against runs to 25.6 ns (tt), a fit from 3.1 ns put both slopes 1% low, and one
# from 5 ns 0.3% low (0.6% against a fit of the long runs with a 6 ns tail, which follows the regulator's
# slow drift). The run ends a whole number of periods after time 0.
RECORD_START = loop.START
FIT_START = 16 * PERIOD
STOP = 42 * PERIOD
# rms misfit of the period means that still passes, 0.04 ps at 7 mV/ps
FIT_RMS_MV = 0.3
VECTORS = {"l": "v(xdut.l)", "p2": "v(xdut.p2)", "vreg": "v(xdut.vreg)", "flp": "v(xdut.flp)",
           "fln": "v(xdut.fln)"}


def two_point_slope(x_first, y_first, x_second, y_second):
    """Slope of the straight line through two points; equal or non-finite abscissae fail."""
    values = np.array([x_first, y_first, x_second, y_second], float)
    if not np.all(np.isfinite(values)):
        raise measure.MeasureError(f"a point that is not finite: {values.tolist()}")
    if x_second == x_first:
        raise measure.MeasureError(f"both points lie at {x_first:g}, no slope")
    return float((y_second - y_first) / (x_second - x_first))


def reading(runs, mode, code, field):
    try:
        return float(runs[(mode, code)][field])
    except KeyError:
        raise measure.MeasureError(f"no {field} of the {mode} run at code {code}") from None
    except (TypeError, ValueError):
        raise measure.MeasureError(f"{field} of the {mode} run at code {code} is not a number") from None


def mode_slopes(runs, codes):
    """Each mode's slope in mV/ps between the two codes, from runs keyed by (mode, code)."""
    slopes = {}
    for mode in MODES:
        points = [(reading(runs, mode, code, "delay_ps"), reading(runs, mode, code, "level_mv")) for code in codes]
        slopes[mode] = two_point_slope(*points[0], *points[1])
    return slopes


def line_gain(runs, codes):
    """The line's gain in ps per mV, positive when the delay falls as VREG rises, from the normal-mode runs.

    The selector mode leaves the line alone, so the swap runs repeat the same points.
    """
    points = [(reading(runs, "normal", code, "vreg_mv"), reading(runs, "normal", code, "delay_ps")) for code in codes]
    gain = -two_point_slope(*points[0], *points[1])
    if not gain > 0:
        raise measure.MeasureError(f"line gain {gain:.4f} ps/mV: the delay must fall as VREG rises")
    return gain


def ratio(numerator, denominator):
    if not (math.isfinite(numerator) and math.isfinite(denominator)) or denominator == 0:
        raise measure.MeasureError(f"no ratio of {numerator} to {denominator}")
    return numerator / denominator


def difference_pct(value, reference):
    """Relative difference of value against reference, in percent."""
    return 100.0 * (ratio(value, reference) - 1.0)


def settled_levels(records):
    """Final value of every record (times, period means in mV) with two time constants shared by all,
    the time constants and each record's rms misfit.

    A record that the fit does not follow to FIT_RMS_MV fails.
    """
    if not records:
        raise measure.MeasureError("no records to fit")
    for key, (times, means) in records.items():
        times, means = np.asarray(times, float), np.asarray(means, float)
        if times.size != means.size or not np.all(np.isfinite(means)):
            raise measure.MeasureError(f"{key}: garbled record")
    taus = detector.joint_time_constants([(np.asarray(t, float), np.asarray(m, float)) for t, m in records.values()])
    levels, misfits = {}, {}
    for key, (times, means) in records.items():
        times, means = np.asarray(times, float), np.asarray(means, float)
        levels[key] = detector.settled_level(times, means, taus)
        basis = np.column_stack([np.ones_like(times)] + [np.exp(-(times - times[0]) / tau) for tau in taus])
        solution, *_ = np.linalg.lstsq(basis, means, rcond=None)
        misfits[key] = float(np.sqrt(np.mean((basis @ solution - means) ** 2)))
        if not misfits[key] <= FIT_RMS_MV:
            raise measure.MeasureError(f"{key}: the settling fit misses the period means by {misfits[key]:.3f} mV rms")
    return levels, taus, misfits


def top_deck(name, code, band, mode, start, stop, period=PERIOD):
    """The whole IP open-loop with the logic's outputs held, one detector mode, started like the probe."""
    levels = controls.reset_state(code, band, trim=TRIM, htrim=loop.HTRIM, dtrim=loop.DTRIM, mode=mode)
    step = loop.max_step()
    lines = [f"habqdll open-loop detector, {mode} mode, code {code}", *ngspice.header(None),
             *loop.static_controls(levels), *loop.top_instance(period=period), "vrst RSTB 0 0", *loop.ic_lines(start),
             ".options method=trap noinit rshunt=1e10", ".control", "save " + " ".join(VECTORS.values()),
             f"tran {step:g} {stop:g} {RECORD_START:g} {step:g} uic", "set filetype=binary", f"write {name}.raw",
             "echo habqdll_done", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_run(path, name, stop, period):
    """Time, waves (VECTORS), VREG over the last four periods and settled L to P2 delay of a saved
    whole-IP run, which must end at stop; a delay that still moves fails."""
    raw = rawfile.read(path)
    missing = [vector for vector in ["time", *VECTORS.values()] if vector not in raw]
    if missing:
        raise measure.MeasureError(f"{name}: no vector {', '.join(missing)}")
    t = raw["time"]
    if abs(t[-1] - stop) > 1e-15:
        raise measure.MeasureError(f"{name}: ended at {t[-1] * 1e9:.4f} ns, not {stop * 1e9:.4f} ns")
    wave = {key: raw[vector] for key, vector in VECTORS.items()}

    vreg = loop.period_mean(t, wave["vreg"], period, 4)
    delay, spread = measure.settled_delay(t, wave["l"], wave["p2"], float(np.median(wave["vreg"])) / 2,
                                          count=4, period=period)
    if spread > loop.SETTLE_SPREAD:
        raise measure.MeasureError(f"{name}: delay moves by {spread * 1e12:.2f} ps over 4 cycles")
    return t, wave, vreg, delay


def top_run(folder, band, code, mode, vdd, stop=STOP):
    """Filter output record of one run (period means in mV from FIT_START), with its settled L to P2
    delay in ps and VREG in mV over the last four periods."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    ngspice.write_spiceinit(folder)
    name = f"top_{mode}_c{code}"
    start, _ = loop.probe_start(folder, code, band, vdd)
    ngspice.run(top_deck(name, code, band, mode, start, stop), folder, name, minutes=60)
    t, wave, vreg, delay = read_run(folder / f"{name}.raw", name, stop, PERIOD)
    times, means = detector.period_means(t, wave["flp"] - wave["fln"], FIT_START, PERIOD, stop)
    last = detector.window_mean(t, wave["flp"] - wave["fln"], stop - 4 * PERIOD, stop)
    return {"code": code, "mode": mode, "delay_ps": delay * 1e12, "vreg_mv": vreg * 1e3,
            "record": (times, means * 1e3), "last_mv": last * 1e3}


def side_by_side(calls, describe):
    """Simulations side by side, calls keyed to (function, arguments), their results by key and the CPU
    of all of them; any run that fails fails the whole, naming each failure by describe(key)."""
    started = os.times()
    results, failures = {}, []
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = {key: pool.submit(function, *arguments) for key, (function, arguments) in calls.items()}
        for key, future in futures.items():
            try:
                results[key] = future.result()
            except (ngspice.SimulationError, measure.MeasureError, rawfile.RawError, OSError) as error:
                failures.append(f"{describe(key)}: {error}")
    ended = os.times()
    cpu = (ended.children_user - started.children_user) + (ended.children_system - started.children_system)
    if failures:
        raise measure.MeasureError("; ".join(failures))
    return results, cpu


def run_jobs(jobs, band, vdd):
    """Open-loop runs of the whole IP side by side, jobs keyed by (mode, code) to their folders, and
    the CPU of all of them; any run that fails fails the whole, naming each failure."""
    calls = {key: (top_run, (path, band, key[1], key[0], vdd)) for key, path in jobs.items()}
    return side_by_side(calls, lambda key: f"{key[0]} mode, code {key[1]}")


# the whole IP's nominal calibration: both port configurations two codes either side of the lock
# estimate, and the test mode in both at the estimate
CALIBRATION_STEP = 2
OFFSET_MODES = ("offset", "offset_swap")


def crossing_line(runs, mode, codes, quadrature_ps):
    """(level at quadrature in mV, slope in mV/ps) of one mode, from its runs at two codes."""
    points = [(reading(runs, mode, code, "delay_ps"), reading(runs, mode, code, "level_mv")) for code in codes]
    slope = two_point_slope(*points[0], *points[1])
    return points[0][1] + slope * (quadrature_ps - points[0][0]), slope


def calibration_row(runs, codes, code, table, quadrature_ps):
    """The sequencer's offset and swap trims and the predicted residual from whole-IP readings.

    runs holds the normal and swap runs at both codes and the test-mode runs ("offset",
    "offset_swap") at code, each with its settled delay and level; the slopes are those along the
    code path, as the loop moves the tap.
    """
    normal = crossing_line(runs, "normal", codes, quadrature_ps)
    swapped = crossing_line(runs, "swap", codes, quadrature_ps)
    tmode = tuple(reading(runs, mode, code, "level_mv") for mode in OFFSET_MODES)
    row = calibration.calibrate(normal, swapped, tmode, table, quadrature_ps)
    return row | {"normal": normal, "swapped": swapped, "tmode_mv": tmode}


def calibration_runs(folder, band, code, vdd):
    """The whole IP's six open-loop calibration runs at a code, each with its settled level, the two
    codes of the port configurations and the CPU.

    Normal and swap two codes either side of code, both test-mode configurations at code.
    """
    folder = Path(folder)
    codes = (code - CALIBRATION_STEP, code + CALIBRATION_STEP)
    if not 0 <= codes[0] < codes[1] <= 127:
        raise measure.MeasureError(f"codes {codes[0]} and {codes[1]} leave the DAC")
    jobs = {(mode, value): folder / f"{mode}_c{value}" for mode in MODES for value in codes}
    jobs |= {(mode, code): folder / f"{mode}_c{code}" for mode in OFFSET_MODES}
    runs, cpu = run_jobs(jobs, band, vdd)
    levels, _, _ = settled_levels({key: run["record"] for key, run in runs.items()})
    for key, run in runs.items():
        run["level_mv"] = levels[key]
    return runs, codes, cpu


CALIBRATION_STAGE = ("import pickle, sys\n"
                     "from benches import detector_top\n"
                     "result = detector_top.calibration_runs(sys.argv[2], int(sys.argv[3]), int(sys.argv[4]), float(sys.argv[5]))\n"
                     "open(sys.argv[1], 'wb').write(pickle.dumps(result))\n")


def start_calibration(folder, band, code, vdd, minutes=60):
    """calibration_runs in a process of its own, beside another simulation; its result comes back as a
    pickle (calibration_result). Its ngspice runs are waited for only in result(), so the CPU figures
    that the bench takes meanwhile never hold them."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    output = folder / "calibration_runs.pickle"
    return ngspice.Beside(CALIBRATION_STAGE, [output, folder.resolve(), band, code, repr(float(vdd))],
                          folder / "calibration_runs.log", output, minutes)


def calibration_result(path):
    try:
        result = pickle.loads(Path(path).read_bytes())
    except pickle.UnpicklingError as error:
        raise ValueError(f"garbled ({error})") from None
    if not isinstance(result, tuple) or len(result) != 3 or not isinstance(result[0], dict):
        raise ValueError("the calibration runs' result is not (runs, codes, cpu)")
    runs, codes, cpu = result
    calibration_codes(runs)
    return runs, tuple(codes), float(cpu)


def calibration_codes(runs):
    """The two codes of the port configurations and the test-mode code of calibration runs keyed by
    (mode, code); a set with other codes than two normal, and one test-mode code, fails."""
    normal = sorted(code for mode, code in runs if mode == "normal")
    tested = {code for mode, code in runs if mode in OFFSET_MODES}
    if len(normal) != 2 or len(tested) != 1:
        raise measure.MeasureError(f"calibration runs at normal codes {normal} and test-mode codes {sorted(tested)}: "
                                   "two normal codes and one test-mode code are needed")
    return tuple(normal), tested.pop()


def main():
    point = ngspice.corner()
    vdd = point["vdd"]
    folder = ngspice.workdir("detector_top")

    # band and codes from the committed fit
    params = model.load_corner(point["name"])
    band = params.search_band(FREQUENCY)
    if band is None:
        raise measure.MeasureError(f"the committed {point['name']} fit has no band for {FREQUENCY / 1e9:g} GHz")
    lock = params.lock_code(band, FREQUENCY)
    if lock is None:
        raise measure.MeasureError(f"band {band} does not lock {FREQUENCY / 1e9:g} GHz in the committed fit")
    codes = (int(round(lock)) - CODE_STEP, int(round(lock)) + CODE_STEP)
    if not 0 <= codes[0] < codes[1] <= 127:
        raise measure.MeasureError(f"codes {codes[0]} and {codes[1]} leave the DAC")
    print(f"detector_top: band {band}, model lock code {lock:.2f}, codes {codes[0]} and {codes[1]}, "
          f"record {RECORD_START * 1e9:g} to {STOP * 1e9:.3f} ns", file=sys.stderr)

    # four runs of the whole IP, side by side
    jobs = {(mode, code): folder / f"{mode}_c{code}" for mode in MODES for code in codes}
    runs, cpu_top = run_jobs(jobs, band, vdd)

    # settled levels and slopes
    levels, taus, misfits = settled_levels({key: run["record"] for key, run in runs.items()})
    for key, run in runs.items():
        run["level_mv"] = levels[key]
        print(f"detector_top: {key[0]} code {key[1]}: VREG {run['vreg_mv']:.3f} mV, delay {run['delay_ps']:.3f} ps, "
              f"level {run['level_mv']:+.3f} mV (last 4 periods {run['last_mv']:+.3f}, misfit {misfits[key]:.3f} "
              f"mV rms)", file=sys.stderr)
    print(f"detector_top: time constants {taus[0] * 1e9:.2f} and {taus[1] * 1e9:.2f} ns", file=sys.stderr)
    top = mode_slopes(runs, codes)
    gain = line_gain(runs, codes)
    vreg_mid = 0.5e-3 * sum(reading(runs, "normal", code, "vreg_mv") for code in codes)

    # detector bench at the mean VREG with the whole IP's line gain
    state = detector.nominal_stage(folder / "bench", vreg_mid, line_gain=gain)
    bench = state["slope"]
    for mode, key in (("normal", "N"), ("swap", "S")):
        settled, taps = state["levels"], state["tap"]
        print(f"detector_top: bench {mode}: levels {settled[key]:+.3f} and {settled[key + 'P']:+.3f} mV "
              f"at {taps[key]['tap']:.3f} and {taps[key + 'P']['tap']:.3f} ps", file=sys.stderr)

    figures = {"top_normal_slope_mv_per_ps": top["normal"], "top_swap_slope_mv_per_ps": top["swap"],
               "top_slope_ratio": ratio(top["swap"], top["normal"]), "top_line_gain_ps_per_mv": gain,
               "bench_vreg_mv": vreg_mid * 1e3,
               "bench_normal_slope_mv_per_ps": bench["normal"], "bench_swap_slope_mv_per_ps": bench["swap"],
               "bench_slope_ratio": ratio(bench["swap"], bench["normal"]),
               "normal_slope_difference_pct": difference_pct(top["normal"], bench["normal"]),
               "swap_slope_difference_pct": difference_pct(top["swap"], bench["swap"]),
               "slope_ratio_difference_pct": difference_pct(ratio(top["swap"], top["normal"]),
                                                            ratio(bench["swap"], bench["normal"]))}
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    print(f"cpu_top_s = {cpu_top:.1f}")
    print(f"cpu_bench_s = {state['cpu']:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ngspice.SimulationError, measure.MeasureError, rawfile.RawError, model.ModelError,
            calibration.CalibrationError, OSError) as error:
        print(f"detector_top: {error}", file=sys.stderr)
        sys.exit(1)
