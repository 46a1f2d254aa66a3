#!/usr/bin/env python3
"""Closed-loop settling run of the whole transistor deck with the logic in d_cosim."""

import importlib.util
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from habqdll import calibration, controls, lockcheck, measure, netlist, ngspice  # noqa: E402
from benches import cosim  # noqa: E402
from benches import detector  # noqa: E402
from benches import band as bandbench  # noqa: E402
from benches import rdac as rdacbench  # noqa: E402
from benches import model as modelbench  # noqa: E402
from habqdll import model  # noqa: E402
# benches/rtl.py shares the name of the rtl folder, so the build script is loaded by its path
_spec = importlib.util.spec_from_file_location("rtl_build", ROOT / "rtl" / "build.py")
rtlbuild = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(rtlbuild)

FREQUENCY = 3.2e9
PERIOD = 1 / FREQUENCY
QUARTER = PERIOD / 4
UPDATE = 16 * PERIOD
WINDOW = 16
START_CODES = 14
MIN_START_CODES = 12
MAX_UPDATES = 48
# 4 ps moved L to P2 by 0.003 ps, its falling edge by 0.025 ps and the filter output by 0.09 mV against
# 3 ps (open-loop probe, tt, band 1, code 12), and saves 15% of the run; 5 ps moved the falling edge 0.18 ps
STEP = 4e-12
# at ff, -40 C a 4 ps step stops the run with "timestep too small" (cause unrecorded) under d_cosim, at
# 5.4 ns, 12.9 and 14.1 ns in three runs, after the Icarus shim reports "XSPICE time is behind vtime" at
# the CKDIV edges; one 33 ns run went through; 3 ps runs through
STEP_BY_CORNER = {"ff": 3e-12}
PROBE_CYCLES = 6
START = 3e-9
SETTLE_SPREAD = 0.5e-12
CENTRE_TRIM = 64
HTRIM = 16
DTRIM = 16

# the logic's LOCK, delayed so that the update that raised it is in the record when the run stops
STOP_DELAY = 2e-9
STOPPED = re.compile(r"(?m)^.*(?:condition met: stop|pause requested|(?:tran )?simulation interrupted).*$")

PORTS = (["CKIN_P", "CKIN_N", "CKOUT", "RSTB", "CKDIV", "CMP", "S45", "S135"]
         + [f"SB{k}" for k in range(17)] + [f"FB{k}" for k in range(9)]
         + ["LDO_EN", "BT1", "BT2", "BT3"] + [f"T{k}" for k in range(7)] + ["TMODE"]
         + [f"LS{k}" for k in range(3)] + [f"RS{k}" for k in range(3)] + ["DM"]
         + [f"HT{k}" for k in range(5)] + [f"DT{k}" for k in range(5)]
         + [f"PA{k}" for k in range(4)] + [f"PAB{k}" for k in range(4)]
         + [f"PB{k}" for k in range(4)] + [f"PBB{k}" for k in range(4)]
         + [f"W{k}" for k in range(16)] + [f"WB{k}" for k in range(16)] + ["SUPPLY", "0"])

WAVES = (["l", "p2", "vreg", "ckdiv", "ivdd"] + [f"dac{k}" for k in range(7)] + [f"p{k}" for k in range(8)]
         + ["lb", "lock", "ckin_p", "ckin_n", "piout", "ckout", "cmp"])

# supply ripple after lock at the slow corner: 30 mV pk-pk at 100 MHz on VDD, interpolator at code 0
RIPPLE_CORNERS = ("ss",)
RIPPLE_AMPLITUDE = 15e-3
RIPPLE_HZ = 100e6
# the regulator answers the ripple within about 1 ns (its fitted natural frequency is near 0.8 GHz at ss)
RIPPLE_SETTLE = 5e-9
RIPPLE_PERIODS = 3
TLOCK = re.compile(r"(?m)^habqdll_tlock\s+([-+0-9.eE]+)\s*$")


def top_instance(ripple=False):
    """The habqdll instance with its input clock, supply, reset and output load.

    The supply node is not named VDD: with the 113 nodes of this instance ngspice turned a node
    named like the parameter vdd into a node named {vdd}, which left the whole IP unpowered.
    """
    rows = [" ".join(PORTS[start:start + 12]) for start in range(0, len(PORTS), 12)]
    lines = ["xdut " + rows[0]] + ["+ " + row for row in rows[1:]] + ["+ habqdll"]
    half, edge = PERIOD / 2, 25e-12
    lines += [
        "vdd SUPPLY vrip {vdd}",
        # the ripple source stays at 0 V until the run has locked; the control block then starts it
        f"vripple vrip 0 sin(0 0 {RIPPLE_HZ:g} 0)" if ripple else "vripple vrip 0 0",
        f"vckp srcp 0 pulse(0.3 0.6 0 {edge:g} {edge:g} {half - edge:g} {PERIOD:g})",
        f"vckn srcn 0 pulse(0.6 0.3 0 {edge:g} {edge:g} {half - edge:g} {PERIOD:g})",
        "rckp srcp CKIN_P 50",
        "rckn srcn CKIN_N 50",
        "cload CKOUT 0 20f",
    ]
    # every testbench net carries the wire estimate; bare bridge inputs stopped ff, -40 C runs with
    # "timestep too small" at a 4 ps step
    lines += [f"cw_{name.lower()} {name} 0 {{cwire}}" for name in PORTS if name not in ("SUPPLY", "0", "CKOUT")]
    return lines


def static_controls(levels):
    """Sources that hold the logic's outputs, for runs without the logic."""
    return [f"vc_{name.lower()} {name} 0 {'{vdd}' if value else 0}" for name, value in levels.items()]


def preset(folder, code, band, vdd):
    """Initial conditions of a run that starts with VREG and the reference at a code.

    The whole deck has no reliable operating point (the line, the tri-state interpolator and the
    dynamic divider float at DC), so runs start from uic. DAC and regulator come from operating
    points of their own, the line from complementary rails, the receiver's supply filter from VDD.
    """
    state, cpu = rdacbench.joint_state(folder, code, bandbench.LINE_LOAD[band])
    values = {}
    for node, value in state.items():
        values["xdut." + node.lower()] = value
    vreg = state["VREG"]
    for net, value in bandbench.tap_start(vreg).items():
        values[f"xdut.{net.lower()}"] = value
    values.update({"xdut.ck": 0.0, "xdut.ckb": vreg, "xdut.xrx.vddp": vdd})
    return [".ic " + " ".join(f"v({node})={value:.6g}" for node, value in sorted(values.items()))], vreg, cpu


def max_step():
    return STEP_BY_CORNER.get(ngspice.corner()["name"], STEP)


def probe(folder, band, code, vdd, trims):
    """Open-loop 90-degree delay at one band and code, every block as transistors."""
    name = f"probe_b{band}_c{code}"
    step = max_step()
    initial, vreg, cpu_preset = preset(folder, code, band, vdd)
    stop = START + PROBE_CYCLES * PERIOD
    levels = controls.reset_state(code, band, trim=trims["trim"], htrim=HTRIM, dtrim=DTRIM)
    lines = ["habqdll open-loop probe", *ngspice.header(None), *static_controls(levels), *top_instance(),
             "vrst RSTB 0 0", *initial, ".options method=trap noinit rshunt=1e10",
             ".control", f"tran {step:g} {stop:g} 0 {step:g} uic", "set wr_singlescale",
             f"wrdata {name}.txt v(xdut.l) v(xdut.p2) v(xdut.vreg)", "echo habqdll_done", ".endc", ".end"]
    _, cpu = ngspice.run("\n".join(lines), folder, name, minutes=20)
    data = np.loadtxt(folder / f"{name}.txt", ndmin=2)
    tail = data[:, 0] >= START
    t, l, p2, vreg = (data[tail, k] for k in range(4))
    delay, spread = measure.settled_delay(t, l, p2, float(np.median(vreg)) / 2, count=4, period=PERIOD)
    if spread > SETTLE_SPREAD:
        raise measure.MeasureError(f"{name}: delay moves by {spread * 1e12:.2f} ps over 4 cycles")
    print(f"probe band {band} code {code}: {delay * 1e12:.2f} ps, VREG {np.median(vreg):.4f} V, "
          f"{cpu_preset + cpu:.0f} s", file=sys.stderr)
    return delay, float(np.median(vreg)), cpu_preset + cpu


def start_code(estimate, offset=START_CODES):
    """The preset, offset codes above the lock estimate, or below it where that leaves the DAC."""
    code = int(round(estimate))
    preset_code = code + offset if code + offset <= 127 else code - offset
    if not 0 <= preset_code <= 127:
        raise measure.MeasureError(f"no preset {offset} codes from code {code}")
    return preset_code


def lock_estimate(folder, vdd, params, details, trims):
    """Band and lock code from the fitted model, corrected by one open-loop probe of the whole deck.

    The model's line runs carry the line's loads but not the rest of the IP, and at ff they placed the
    lock about 5 codes from the whole deck's, so one probe at the model's code sets the preset.
    """
    band = details["lock_band"]
    code = int(min(max(round(details["lock_code"]), 0), 127))
    delay, vreg, cpu = probe(folder, band, code, vdd, trims)
    gain = params.gain_s_per_code(band, code, FREQUENCY)
    estimate = code + (delay - QUARTER) / gain
    if not 0 <= estimate <= 127:
        raise measure.MeasureError(f"the probe at band {band} code {code} ({delay * 1e12:.2f} ps) puts the "
                                   f"lock at code {estimate:.1f}, outside the DAC")
    probed = {"delay": delay, "vreg": vreg}
    vreg += params.vreg(band, int(round(estimate)), FREQUENCY) - params.vreg(band, code, FREQUENCY)
    return {"band": band, "code": int(round(estimate)), "preset": start_code(estimate), "gain": gain,
            "vreg": vreg, "cpu": cpu, "model_code": details["lock_code"], "probe": probed}


def update_errors(run):
    """Mean 90-degree tap error over the cycles of each update after the release, in s."""
    updates = run["updates"][run["updates"] > START]
    cycles, errors = run["cycles"], run["errors"]
    means = []
    for start, stop in zip(updates[:-1], updates[1:]):
        inside = (cycles >= start) & (cycles < stop)
        if not np.any(inside):
            raise measure.MeasureError(f"no tap edge between updates at {start * 1e9:.2f} and {stop * 1e9:.2f} ns")
        means.append(float(np.mean(errors[inside])))
    return np.array(means)


def model_comparison(params, found, threshold_mv, path, vdd, until):
    """Largest difference between the transistor and model phase trajectories while settling, in percent
    of the initial error, with both trajectories per update from the same preset.

    threshold_mv is the comparator's threshold at the run's trim (the detector run's table[trim]). The
    logic's first edge after the release takes the decision that the comparator's latch has held since
    the start of the run, not one on the preset's filter output, so the model takes the same decision
    (v(CMP) at that edge) before its first update. The model's line is moved by the probe of the whole
    deck: the probe's L to P2 less the model's at the probe's VREG.
    """
    run = trajectory(path, vdd, until)
    transistor = update_errors(run)
    first = run["updates"][run["updates"] > START][0]
    held = int(lockcheck.sample(run["t"], run["wave"]["cmp"], [first])[0] > vdd / 2)
    probed = found["probe"]
    offset = probed["delay"] - params.line_delay(found["band"], probed["vreg"], FREQUENCY)
    print(f"model comparison: held decision {held} at {first * 1e9:.3f} ns, line moved by {offset * 1e12:+.3f} ps "
          f"(probe at VREG {probed['vreg'] * 1e3:.2f} mV), comparator threshold {threshold_mv:.2f} mV", file=sys.stderr)
    record = model.trajectory(params, found["preset"], found["band"], FREQUENCY, threshold_mv, transistor.size,
                              held_cmp=held, line_offset_s=offset)
    predicted = np.array([np.mean(errors) for errors in np.reshape(record["cycle_errors_ps"], (-1, 16))]) * 1e-12
    count = min(transistor.size, predicted.size)
    before = (run["cycles"] > START - 5 * PERIOD) & (run["cycles"] < START)
    initial = float(np.mean(run["errors"][before]))
    error = model.model_error_pct(transistor[:count], predicted[:count], initial)
    return error, transistor[:count], predicted[:count], record


def stop_lines():
    """A copy of the logic's LOCK, delayed by STOP_DELAY, that ends the run."""
    return [f".model stop_delay d_buffer rise_delay={STOP_DELAY:g} fall_delay=1p input_load=1e-15",
            "Astop logic_lock stop_late stop_delay",
            ".model stop_dac dac_bridge out_low=0 out_high={vdd} out_undef=0 input_load=1e-15"
            f" t_rise={cosim.EDGE:g} t_fall={cosim.EDGE:g}",
            "Astop_out [stop_late] [LOCK_LATE] stop_dac"]


def ripple_lines():
    """Control lines that start the VDD ripple where the run locked and stop after the jitter window."""
    length = RIPPLE_SETTLE + RIPPLE_PERIODS / RIPPLE_HZ + 2 * PERIOD
    return ["let tlock = time[length(time) - 1]",
            "echo habqdll_tlock $&tlock",
            f"let tend = tlock + {length:g}",
            f"alter @vripple[sin] = [ 0 {RIPPLE_AMPLITUDE:g} {RIPPLE_HZ:g} $&tlock ]",
            "delete all",
            "stop when time > $&tend",
            "resume"]


def loop_deck(vvp, initial, stop, vdd, ripple=False, base=None, reset_bits=None):
    release = f"{START:g}"
    step = max_step()
    lines = ["habqdll closed loop", *ngspice.header(None),
             *cosim.logic_lines(vvp, "logic", base=base, reset_bits=reset_bits),
             *top_instance(ripple),
             *stop_lines(),
             f"vrst rstsrc 0 pwl(0 0 {release} 0 {START + 20e-12:g} {{vdd}})", "rrst rstsrc RST_N 1k",
             "rrstb RST_N RSTB 1k", "cw_rst_n RST_N 0 {cwire}", "cw_lock_late LOCK_LATE 0 {cwire}", *initial, ".options method=trap rshunt=1e10",
             ".control", f"stop when v(LOCK_LATE) > {vdd / 2:.4g}",
             f"tran {step:g} {stop:g} 0 {step:g} uic", *(ripple_lines() if ripple else []),
             "set wr_singlescale",
             "wrdata waves.txt v(xdut.l) v(xdut.p2) v(xdut.vreg) v(CKDIV) i(vdd) "
             + " ".join(f"v(DAC{k})" for k in range(7)) + " "
             + " ".join(f"v(xdut.p{k})" for k in range(8)) + " v(xdut.lb) v(LOCK)"
             + " v(CKIN_P) v(CKIN_N) v(xdut.piout) v(CKOUT) v(CMP)",
             "echo habqdll_done", ".endc", ".end"]
    return "\n".join(lines) + "\n"


LOCK_STOP = re.compile(r"(?im)condition met: stop\s+when v\(lock_late\)")


def run_to_lock(text, folder, minutes=60):
    """Run the loop deck, which stops itself once LOCK has held.

    Returns (stopped at lock, the time of that stop or None, CPU seconds). A deck with the ripple
    run goes on after the stop and prints the time at which it resumed.
    """
    started = os.times()
    stopped = False
    try:
        ngspice.run(text, folder, "loop", minutes=minutes)
    except ngspice.SimulationError:
        log = folder / "loop.log"
        text = log.read_text() if log.exists() else ""
        if "condition met: stop" not in text:
            raise
        # the stops are the only interruptions allowed; any other error still fails the run
        ngspice.check(STOPPED.sub("", text), "loop", 0)
        stopped = bool(LOCK_STOP.search(text))
    ended = os.times()
    log = (folder / "loop.log").read_text()
    found = TLOCK.findall(log)
    tlock = float(found[-1]) if found and stopped else None
    return stopped, tlock, (ended.children_user - started.children_user) + (ended.children_system - started.children_system)


def read_waves(path):
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != len(WAVES) + 1:
        raise measure.MeasureError(f"{path}: {data.shape[1]} columns, {len(WAVES) + 1} expected")
    return data


def trajectory(path, vdd, until=None):
    """Waves of a loop run, the code at each CKDIV rising edge and the 90-degree tap error of each cycle.

    until cuts the record where the run stopped at lock, before a ripple run that follows it.
    """
    data = read_waves(path)
    if until is not None:
        data = data[data[:, 0] <= until]
    t = data[:, 0]
    wave = {name: data[:, k + 1] for k, name in enumerate(WAVES)}
    vreg = float(np.median(wave["vreg"]))
    updates = measure.crossings(t, wave["ckdiv"], vdd / 2, "rise")
    updates = updates[updates + 1e-9 < t[-1]]
    bits = [lockcheck.sample(t, wave[f"dac{k}"], updates + 1e-9) for k in range(7)]
    codes = lockcheck.bits_to_codes(bits, vdd / 2)
    cycles, errors = lockcheck.tap_errors(t, wave["l"], wave["p2"], vreg / 2, PERIOD)
    return {"t": t, "wave": wave, "vreg": vreg, "updates": updates, "codes": codes,
            "cycles": cycles, "errors": errors}


def analyse(path, vdd, until=None):
    run = trajectory(path, vdd, until)
    t, wave, vreg, updates, cycles, errors = (run[key] for key in ("t", "wave", "vreg", "updates",
                                                                    "cycles", "errors"))
    after = cycles >= START
    figures = lockcheck.lock_figures(updates, run["codes"], cycles[after], errors[after], WINDOW)
    figures["settled_at"] -= START
    figures["drift"] = lockcheck.code_drift(run["codes"], WINDOW)
    window = t >= updates[-WINDOW]
    integrate = getattr(np, "trapezoid", None) or np.trapz
    current = -integrate(wave["ivdd"][window], t[window]) / (t[window][-1] - t[window][0])
    figures["power_mw"] = 1e3 * current * vdd
    before = (cycles > START - 5 * PERIOD) & (cycles < START)
    if not np.any(before):
        raise measure.MeasureError("no tap edge before the loop is released")
    figures["initial_error"] = float(np.mean(errors[before]))
    figures["codes"] = run["codes"]
    figures["lock_seen"] = int(np.max(wave["lock"][window]) > vdd / 2)
    # the mixer nulls the mean of both edges of both rails, while the row is read on rising edges of L and P2
    _, fall = lockcheck.tap_errors(t[window], wave["l"][window], wave["p2"][window], vreg / 2, PERIOD, edge="fall")
    _, complement = lockcheck.tap_errors(t[window], wave["lb"][window], wave["p6"][window], vreg / 2, PERIOD)
    figures["tap_error_fall"] = float(np.mean(fall))
    figures["tap_error_complement"] = float(np.mean(complement))
    taps = [wave[f"p{k}"][window] for k in range(8)]
    for edge in ("rise", "fall"):
        figures[f"spacing_{edge}"] = lockcheck.tap_spacings(t[window], taps, vreg / 2, PERIOD, edge)
    return figures


def supply_jitter(path, vdd, tlock):
    """Peak-to-peak edge jitter at the interpolator output and at CKOUT over the ripple window."""
    data = read_waves(path)
    wave = {name: data[:, k + 1] for k, name in enumerate(WAVES)}
    t = data[:, 0]
    start = tlock + RIPPLE_SETTLE
    stop = start + RIPPLE_PERIODS / RIPPLE_HZ
    if t[-1] < stop:
        raise measure.MeasureError(f"the ripple run ended at {t[-1] * 1e9:.1f} ns, before {stop * 1e9:.1f} ns")
    reference = wave["ckin_p"] - wave["ckin_n"]
    edges = int(RIPPLE_PERIODS / RIPPLE_HZ / PERIOD) - 1
    window = (t > start) & (t < stop)
    piout = wave["piout"][window]
    level = 0.5 * (np.max(piout) + np.min(piout))
    at_pi = lockcheck.edge_jitter(t, reference, wave["piout"], 0.0, level, start, stop, PERIOD, edges)
    at_out = lockcheck.edge_jitter(t, reference, wave["ckout"], 0.0, vdd / 2, start, stop, PERIOD, edges)
    return at_pi, at_out


def detector_start(folder, vreg):
    """The nominal detector's calibration, and its seeds started in a process of their own.

    The detector's timing offset moves with its supply (at tt the null moved from +0.26 ps at
    0.497 V to +2.74 ps at 0.430 V), so it is calibrated at the VREG where the loop locks. The loop
    run needs the nominal trim alone, so the seeds run beside it.
    """
    state = detector.nominal_stage(folder, vreg)
    return state, detector.start_seeds(state)


def main():
    point = ngspice.corner()
    vdd = point["vdd"]
    # HABQDLL_LOOP_TRIM=offset runs with the offset trim alone, to show what the swap trim removes
    use_swap = os.environ.get("HABQDLL_LOOP_TRIM", "swap") != "offset"
    folder = ngspice.workdir("loop" if use_swap else "loop_offset_trim")

    # the loop runs at 3.2 GHz in one band, so its model is fitted for 3.2 GHz alone
    params, details = modelbench.fit_for_corner(ngspice.workdir("loop_model"), lean=True)
    found = lock_estimate(folder, vdd, params, details, {"trim": CENTRE_TRIM})
    # A nominal calibration that fails leaves the loop at the centre trim, so that lock is still shown.
    # The static error is then not printed, and its row fails as missing, as it does when the seeds fail.
    nominal, seeds = None, None
    try:
        state, seeds = detector_start(ngspice.workdir("loop_detector"), found["vreg"])
        nominal = state["nominal"]
        trim = nominal["trim_code"] if use_swap else nominal["offset_code"]
        trims = f"offset trim {nominal['offset_code']}, swap flip {nominal['swap_code']}"
    except (calibration.CalibrationError, measure.MeasureError, ngspice.SimulationError) as error:
        print(f"loop: detector calibration failed ({error}); the loop runs at the centre trim", file=sys.stderr)
        trim, trims = CENTRE_TRIM, "uncalibrated"
    print(f"model lock code {found['model_code']:.1f}; "
          f"lock near band {found['band']} code {found['code']}, VREG {found['vreg']:.4f} V, "
          f"{found['gain'] * 1e12:.3f} ps a code, preset {found['preset']}, comparator trim {trim} "
          f"({trims})", file=sys.stderr)

    # the seeds' process ends with the bench, whatever stops the loop run
    try:
        presets = dict(preset_regulator=1, trim=trim, htrim=HTRIM, dtrim=DTRIM, window=WINDOW)
        vvp = rtlbuild.build(folder / "rtl", found["preset"], found["band"], **presets)
        # HABQDLL_LOOP_OUTPUTS=reset starts the logic's outputs at their reset values (cosim.logic_lines);
        # not the default yet, because the ff run then ends on a faster VREG drift (Design notes, Closed
        # loop with the sequencer)
        reset_bits = None
        if os.environ.get("HABQDLL_LOOP_OUTPUTS", "bridges") == "reset":
            reset_bits = rtlbuild.reset_values(folder / "rtl", found["preset"], found["band"], **presets)
        initial, _, cpu_op = preset(folder, found["preset"], found["band"], vdd)
        ripple = point["name"] in RIPPLE_CORNERS
        stop = START + MAX_UPDATES * UPDATE + (RIPPLE_SETTLE + (RIPPLE_PERIODS + 1) / RIPPLE_HZ if ripple else 0.0)
        text = loop_deck(vvp, initial, stop, vdd, ripple, base=folder, reset_bits=reset_bits)
        stopped, tlock, cpu = run_to_lock(text, folder)
    except BaseException:
        if seeds is not None:
            seeds.stop()
        raise
    detector_result = None
    if seeds is not None:
        try:
            detector_result = seeds.result(detector.seed_result)
        except ngspice.SimulationError as error:
            print(f"loop: detector seeds failed ({error})", file=sys.stderr)
    figures = analyse(folder / "waves.txt", vdd, tlock if ripple else None)

    try:
        if nominal is None:
            raise model.ModelError("the comparator's threshold at the run's trim is unknown without the detector run")
        threshold_mv = float(nominal["table"][trim])
        agreement, measured, predicted, record = model_comparison(params, found, threshold_mv, folder / "waves.txt",
                                                                  vdd, tlock if ripple else None)
        print("model comparison, error per update in ps, transistors / model: "
              + " ".join(f"{a * 1e12:.2f}/{b * 1e12:.2f}" for a, b in zip(measured, predicted)), file=sys.stderr)
        print(f"model_error_pct = {agreement:.2f}")
    except (model.ModelError, measure.MeasureError, KeyError, IndexError, ValueError) as error:
        print(f"loop: model comparison failed ({type(error).__name__}: {error}); model_error_pct is not printed",
              file=sys.stderr)

    counts = netlist.count_deck(netlist.included(text, folder))
    simulated = float(np.loadtxt(folder / "waves.txt", ndmin=1, usecols=0)[-1])
    start_codes = abs(found["preset"] - figures["code"])

    print("codes: " + " ".join(str(code) for code in figures["codes"]), file=sys.stderr)
    print(f"locked = {int(figures['locked'] and stopped and figures['lock_seen'])}")
    print(f"stopped_at_lock = {int(stopped)}")
    print(f"calibrated = {int(detector_result is not None)}")
    if detector_result is not None:
        detector.report(detector_result, prefix="loop")
        residual = calibration.figure([row["residual_ps"] for row in detector_result["seeds"].values()])
        if detector_result["check"] == 1:
            print(f"static_error_ps = {abs(figures['tap_error']) * 1e12 + residual:.3f}")
        else:
            print("loop: the seed run at its computed trim disagrees with its calibration, so the static "
                  "error is not printed", file=sys.stderr)
    print(f"tap_error_ps = {figures['tap_error'] * 1e12:.3f}")
    print(f"tap_error_worst_ps = {figures['tap_error_worst'] * 1e12:.3f}")
    print(f"tap_error_fall_ps = {figures['tap_error_fall'] * 1e12:.3f}")
    print(f"tap_error_complement_ps = {figures['tap_error_complement'] * 1e12:.3f}")
    print(f"initial_error_ps = {figures['initial_error'] * 1e12:.3f}")
    print(f"start_codes = {start_codes}")
    print(f"settling_ns = {figures['settled_at'] * 1e9:.2f}")
    print(f"lock_band = {found['band']}")
    print(f"lock_code = {figures['code']}")
    print(f"comparator_trim = {trim}")
    print(f"line_gain_ps_per_code = {found['gain'] * 1e12:.4f}")
    print(f"code_spread_lsb = {figures['code_spread']}")
    print(f"code_drift_lsb = {abs(figures['drift']):.3f}")
    for edge in ("rise", "fall"):
        spacings = np.array(figures[f"spacing_{edge}"])
        print(f"tap spacing, {edge}: " + " ".join(f"{value * 1e12:.2f}" for value in spacings) + " ps",
              file=sys.stderr)
        print(f"spacing_worst_{edge}_ps = {np.max(np.abs(spacings - PERIOD / 8)) * 1e12:.3f}")
    if ripple:
        if tlock is None:
            print("loop: the run did not lock, so the ripple run did not start", file=sys.stderr)
        else:
            at_pi, at_out = supply_jitter(folder / "waves.txt", vdd, tlock)
            print(f"supply_dj_ps = {at_pi * 1e12:.3f}")
            print(f"supply_dj_ckout_ps = {at_out * 1e12:.3f}")
    print(f"power_mw = {figures['power_mw']:.3f}")
    print(f"cpu_s = {cpu:.1f}")
    print(f"cpu_s_per_ns = {cpu / (simulated * 1e9):.2f}")
    print(f"cpu_probe_s = {found['cpu'] + cpu_op:.1f}")
    print(f"cpu_model_fit_s = {sum(details['cpu'].values()):.1f}")
    print(f"simulated_ns = {simulated * 1e9:.1f}")
    print(f"transistors = {counts['transistor']}")
    print(f"passives = {counts['resistor'] + counts['capacitor']}")
    failed = []
    if start_codes < MIN_START_CODES:
        failed.append(f"the run started {start_codes} codes from lock, fewer than {MIN_START_CODES}")
    if not stopped:
        failed.append(f"LOCK did not hold within {MAX_UPDATES} updates")
    for reason in failed:
        print(f"loop: {reason}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ngspice.SimulationError, measure.MeasureError, netlist.NetlistError, OSError, RuntimeError,
            ValueError, calibration.CalibrationError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
