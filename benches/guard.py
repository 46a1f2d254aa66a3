#!/usr/bin/env python3
"""Band-search guard votes of the whole IP's detector, nominal and with the detector's mismatch draws."""

import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from habqdll import calibration, measure, model, ngspice, rawfile  # noqa: E402
from benches import comparator, detector, detector_top, loop  # noqa: E402

# guard points: input frequency, band (None for the band that holds the frequency) and code
GUARDS = {"fast": (4.0e9, 0, model.FAST_GUARD), "slow": (2.5e9, None, model.SLOW_GUARD)}
# the sequencer's offset trim runs at the preset, band 0 at the fast guard
TRIM_BAND, TRIM_CODE = 0, model.FAST_GUARD
TRIM_MODES = ("offset", "offset_swap")
# a second code toward the middle of the range gives the slope along the loop's path
SLOPE_CODES = 4
# every run ends a whole number of periods after 13 ns, and the fit starts at 5 ns, after the uic
# start's fast transient (the loop bench's whole-IP runs at 3.2 GHz use 42 and 16 periods)
STOP = 13e-9
FIT_START = 5e-9
WORKERS = 4
SEEDS = detector.SEEDS
# channels of the draws: normal mode and both test-mode configurations of the offset trim
SEED_CHANNELS = {key: detector.CHANNELS[key] for key in ("N", "TN", "TS")}
VECTORS = detector_top.VECTORS


def run_stop(period):
    return math.ceil(STOP / period - 1e-6) * period


# At tt, -40 C a 4 GHz run with the loop bench's 4 ps step stopped with "timestep too small" on the
# receiver's output at about 3 ns, so a run that stops that way is run again at 3 and then 2 ps.
STEP_FACTORS = (1.0, 0.75, 0.5)


def guard_run(folder, band, code, mode, vdd, frequency):
    """Filter output record of one open-loop run of the whole IP (period means in mV from FIT_START),
    with its settled L to P2 delay in ps and VREG in mV over the last four periods."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    ngspice.write_spiceinit(folder)
    period = 1 / frequency
    stop = run_stop(period)
    name = f"guard_{mode}_b{band}_c{code}"
    start, _ = loop.probe_start(folder, code, band, vdd, frequency)
    comparator.run_deck(detector_top.top_deck(name, code, band, mode, start, stop, period), folder, name,
                        steps=STEP_FACTORS, minutes=60, bench="guard")
    t, wave, vreg, delay = detector_top.read_run(folder / f"{name}.raw", name, stop, period)
    # whole periods back from the last point, which a rounding of the last edge must not pass
    count = math.floor((t[-1] - FIT_START) / period + 1e-6)
    times, means = detector.period_means(t, wave["flp"] - wave["fln"], t[-1] - count * period - 1e-16, period, t[-1])
    return {"delay_ps": delay * 1e12, "vreg_mv": vreg * 1e3, "record": (times, means * 1e3)}


def guard_jobs(band, code):
    """The runs of one guard vote, keyed by (mode, band, code): normal mode at the guard and at a code
    toward the middle of the range, and both test-mode configurations at the offset trim's preset."""
    neighbour = code - SLOPE_CODES if code > 63 else code + SLOPE_CODES
    return [("normal", band, code), ("normal", band, neighbour)] + [(mode, TRIM_BAND, TRIM_CODE) for mode in TRIM_MODES]


def run_guard(folder, band, code, vdd, frequency):
    """Settled levels of a guard's runs, side by side, and their CPU; a failed run fails the whole."""
    calls = {key: (guard_run, (Path(folder) / f"{key[0]}_b{key[1]}_c{key[2]}", key[1], key[2], key[0], vdd, frequency))
             for key in guard_jobs(band, code)}
    runs, cpu = detector_top.side_by_side(calls, lambda key: f"{key[0]} mode, band {key[1]}, code {key[2]}")
    levels, taus, _ = detector_top.settled_levels({key: run["record"] for key, run in runs.items()})
    for key, run in runs.items():
        run["level_mv"] = levels[key]
    return runs, taus, cpu


def vote_margin(level_mv, trim_levels_mv):
    """Normal-mode level less the threshold that the offset trim sets, the mean of both test-mode levels."""
    values = [level_mv, *trim_levels_mv]
    if len(trim_levels_mv) != 2 or not all(math.isfinite(value) for value in values):
        raise measure.MeasureError(f"a guard vote needs a normal level and two test-mode levels, not {values}")
    return level_mv - 0.5 * (trim_levels_mv[0] + trim_levels_mv[1])


def path_slope(first, second):
    """Level change in mV per ps of later tap along the code path, from two (delay ps, level mV)
    points; the level must fall as the tap moves late."""
    slope = detector_top.two_point_slope(*first, *second)
    if not slope < 0:
        raise measure.MeasureError(f"path slope {slope:+.3f} mV/ps: the level must fall as the tap moves late")
    return slope


def margin_ps(guard, margin_mv, slope):
    """Distance of the tap from the detector's null on the side that the guard must read, in ps:
    early of the null at the fast guard, late of it at the slow guard."""
    null_late_by = margin_mv / -slope
    if guard == "fast":
        return null_late_by
    if guard == "slow":
        return -null_late_by
    raise measure.MeasureError(f"no guard named {guard!r}")


def draw_margins(guard, nominal_ps, shifts_ps):
    """Each draw's margin from the nominal margin and the draw's shift of the offset-trimmed null (ps,
    positive late): a later null helps the fast guard and hurts the slow one."""
    sign = {"fast": 1.0, "slow": -1.0}.get(guard)
    if sign is None:
        raise measure.MeasureError(f"no guard named {guard!r}")
    return {seed: nominal_ps + sign * shift for seed, shift in shifts_ps.items()}


def wrong_votes(margins_ps, allowance_ps):
    """Votes that go the wrong way or lie within the offset trim's rounding of the threshold."""
    if not allowance_ps >= 0:
        raise measure.MeasureError(f"rounding allowance {allowance_ps} ps is not a distance")
    values = list(margins_ps)
    if not values or not all(math.isfinite(value) for value in values):
        raise measure.MeasureError(f"margins that are not finite: {values}")
    return sum(value <= allowance_ps for value in values)


def draw_shifts(folder, vreg, line_gain, seeds=SEEDS):
    """Shift of each draw's offset-trimmed null against the nominal detector's, in ps (positive
    late), from the detector bench's front ends at the line supply vreg, and the CPU.

    The nominal runs normal mode at quadrature and along the loop's path (the tap late and VREG
    lowered by the line's gain), and both test-mode configurations; each draw runs normal mode and
    both test-mode configurations from the nominal's running state.
    """
    started = os.times()
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    ngspice.write_spiceinit(folder)
    volts = {"VREGP": detector.path_supply(vreg, line_gain)}
    supply_lines = [f".param vregp={volts['VREGP']:.5f}", "VREGP VREGP 0 {vregp}"]
    supplies = {"NP": "VREGP"}
    channels = SEED_CHANNELS | {"NP": detector.PATH_CHANNELS["NP"]}
    records, _, tap, _ = detector.front_levels(folder, vreg, ("dsel", "mixer"), channels, "nominal", supply_lines,
                                                 detector.NOMINAL_STOP, detector.NOMINAL_FIT_START, delays=True,
                                                 supplies=supplies, volts=volts, keep_state=True)
    running = detector.running_state(folder / "nominal_state.raw", detector.NOMINAL_STOP)
    nominal = detector.detector_levels(records, detector.joint_time_constants(list(records.values())))
    step = tap["NP"]["tap"] - tap["N"]["tap"]
    if not step > 0.5 * detector.PATH_PS:
        raise measure.MeasureError(f"the path channel moved the tap by {step:.3f} ps, not about {detector.PATH_PS} ps")
    slope = path_slope((tap["N"]["tap"], nominal["N"]), (tap["NP"]["tap"], nominal["NP"]))

    def seed_run(seed):
        texts, names = detector.seed_cells(seed)
        return detector.front_levels(folder, vreg, (names["dsel"], names["mixer"]), SEED_CHANNELS, f"seed{seed}",
                                     texts + supply_lines, detector.SEED_STOP, detector.FIT_START, initial=running)

    seed_records = {}
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        for seed, (records, _, _, _) in zip(seeds, pool.map(seed_run, seeds)):
            seed_records[seed] = records
    taus = detector.joint_time_constants([record for row in seed_records.values() for record in row.values()])
    base = vote_margin(nominal["N"], (nominal["TN"], nominal["TS"]))
    shifts = {}
    for seed, row in seed_records.items():
        levels = detector.detector_levels(row, taus)
        shifts[seed] = (vote_margin(levels["N"], (levels["TN"], levels["TS"])) - base) / -slope
    ended = os.times()
    cpu = (ended.children_user - started.children_user) + (ended.children_system - started.children_system)
    return shifts, slope, cpu


def holding_band(params, frequency):
    """The band that band search accepts at the frequency in the committed fit of this corner."""
    band = params.search_band(frequency)
    if band is None:
        raise measure.MeasureError(f"the committed {params.corner} fit has no band for {frequency / 1e9:g} GHz")
    return band


def main():
    point = ngspice.corner()
    vdd = point["vdd"]
    folder = ngspice.workdir(f"guard_{point['name']}_{point['temp']:g}")
    params = model.load_corner(point["name"])
    results, cpu_top, cpu_draws = {}, 0.0, 0.0
    for guard, (frequency, band, code) in GUARDS.items():
        if band is None:
            band = holding_band(params, frequency)
        runs, taus, seconds = run_guard(folder / guard, band, code, vdd, frequency)
        cpu_top += seconds
        neighbour = guard_jobs(band, code)[1]
        at, beside = runs[("normal", band, code)], runs[neighbour]
        slope = path_slope((at["delay_ps"], at["level_mv"]), (beside["delay_ps"], beside["level_mv"]))
        trim_levels = tuple(runs[(mode, TRIM_BAND, TRIM_CODE)]["level_mv"] for mode in TRIM_MODES)
        margin_mv = vote_margin(at["level_mv"], trim_levels)
        nominal = margin_ps(guard, margin_mv, slope)
        line_gain = detector_top.line_gain({("normal", c): runs[key] for key, c in
                                            ((("normal", band, code), code), (neighbour, neighbour[2]))},
                                           (code, neighbour[2]))
        shifts, bench_slope, seconds = draw_shifts(folder / f"{guard}_draws", at["vreg_mv"] * 1e-3, line_gain)
        cpu_draws += seconds
        draws = draw_margins(guard, nominal, shifts)
        allowance = 0.5 * params.trim_step_v * 1e3 / -slope
        wrong = wrong_votes([nominal, *draws.values()], allowance)
        quarter = 0.25e12 / frequency
        print(f"guard: {guard} guard, band {band}, code {code}, {frequency / 1e9:g} GHz: tap {at['delay_ps'] - quarter:+.3f} ps "
              f"from the quarter period at VREG {at['vreg_mv']:.2f} mV, normal {at['level_mv']:+.3f} mV, test mode "
              f"{trim_levels[0]:+.3f}/{trim_levels[1]:+.3f} mV, path slope {slope:.3f} mV/ps (bench {bench_slope:.3f}), "
              f"time constants {taus[0] * 1e9:.2f}/{taus[1] * 1e9:.2f} ns", file=sys.stderr)
        for seed, value in draws.items():
            print(f"guard: {guard} guard, seed {seed}: null shift {shifts[seed]:+.3f} ps, margin {value:+.3f} ps",
                  file=sys.stderr)
        results[guard] = {"nominal": nominal, "least": min(draws.values()), "wrong": wrong, "band": band}

    for guard, row in results.items():
        print(f"{guard}_guard_band = {row['band']}")
        print(f"{guard}_guard_margin_ps = {row['nominal']:.3f}")
        print(f"{guard}_guard_least_draw_margin_ps = {row['least']:.3f}")
        print(f"{guard}_guard_wrong_votes = {row['wrong']}")
    print(f"guard_wrong_votes = {sum(row['wrong'] for row in results.values())}")
    print(f"guard_top_cpu_s = {cpu_top:.1f}")
    print(f"guard_draws_cpu_s = {cpu_draws:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ngspice.SimulationError, measure.MeasureError, rawfile.RawError, model.ModelError,
            calibration.CalibrationError, OSError) as error:
        print(f"guard: {error}", file=sys.stderr)
        sys.exit(1)
