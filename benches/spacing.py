#!/usr/bin/env python3
import argparse
import os
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from habqdll import measure, mismatch, netlist, ngspice, rawfile  # noqa: E402
from habqdll.measure import MeasureError  # noqa: E402

PERIOD = 312.5e-12
QUARTER = PERIOD / 4
EIGHTH = PERIOD / 8

# input clock as in the receiver bench
EDGE = 25e-12
SOURCE_OHMS = 50
# the mixer's input inverters behind the selector, as spice/mixer.sp has them
MIXER_INPUT_FINS = 16
INPUT_LOW = 0.30
INPUT_HIGH = 0.60

# VREF reaches the regulator through the string DAC's output resistance near mid-segment
DAC_OHMS = "20k"

# Every receiver and line device carries a threshold offset of 15 mV x sqrt(2/nfin), drawn from
# numpy's default_rng(seed) in netlist order, receiver first. Seeds 1 to 12 in CI, 1 to 30 from
# make spacing30; seed 0 is the deck without mismatch.
SEEDS = 12

# 3 settling cycles kept every tt figure within 0.02 ps, but at ss one seed's DTRIM moved by a code
# and worst_error_ps by 0.064 ps, so the seed runs keep 5
SETTLE_CYCLES = 5
# a rerun starts from the end state of its seed's first run, so only the trim and VREF steps have to
# settle, and 2 cycles kept seed 1's figures within 0.006 ps of 5 cycles from the warm-up state (tt)
RERUN_SETTLE_CYCLES = 2
WARM_CYCLES = 36
MEASURE_CYCLES = 4
# 4 ps moved the nominal spacings by up to 0.25 ps and worst_error_ps by 0.43 ps against 2 ps (tt)
STEP = "2p"
TRIM_BITS = 5
TRIM_CENTRE = 16
TRIM_PROBE = 8
VREF_PROBE = 0.010
LOCK_TOLERANCE = 0.1e-12
SETTLE_SPREAD = 0.3e-12
WORKERS = 2

TAPS = [f"P{k}" for k in range(8)]
WAVES = ["L", "LB", *TAPS, "VREGL", "ILINE", "IRX"]


def trim_levels(prefix, code):
    if not 0 <= code < 2 ** TRIM_BITS:
        raise ValueError(f"{prefix} code {code} is outside 0 to {2 ** TRIM_BITS - 1}")
    return {f"{prefix}{k}": (code >> k) & 1 for k in range(TRIM_BITS)}


def spacings(t, waves, level, edge, count):
    """Mean delay from each tap to the next, P0 to P1 first, over the last count edges."""
    values = []
    for k in range(8):
        first = measure.crossings(t, waves[f"P{k}"], level, edge)
        second = measure.crossings(t, waves[f"P{(k + 1) % 8}"], level, edge)
        delay = measure.delays(first, second, PERIOD)
        if delay.size < count:
            raise MeasureError(f"P{k}: only {delay.size} {edge} edges, {count} needed")
        values.append(float(np.mean(delay[-count:])))
    return np.array(values)


def pair_crossings(t, plus, minus):
    """Rising and falling zero crossings of a differential pair."""
    difference = np.asarray(plus, float) - np.asarray(minus, float)
    return measure.crossings(t, difference, 0.0, "rise"), measure.crossings(t, difference, 0.0, "fall")


def pair_delay(t, first, second, count):
    """Delay between two differential pairs, the mean over rising and falling crossings, as the
    mixer sees it, with its spread over the last count edges."""
    values = []
    for a, b in zip(pair_crossings(t, *first), pair_crossings(t, *second)):
        delay = measure.delays(a, b, PERIOD)
        if delay.size < count:
            raise MeasureError(f"only {delay.size} pair crossings, {count} needed")
        values.append(delay[-count:])
    both = 0.5 * (values[0] + values[1])
    return float(np.mean(both)), float(np.ptp(both))


def pair_high_time(t, plus, minus, count):
    """Time over the last count cycles for which plus stays above minus, less half a period."""
    rises, falls = pair_crossings(t, plus, minus)
    high = measure.delays(rises, falls, PERIOD)
    if high.size < count:
        raise MeasureError(f"only {high.size} high times, {count} needed")
    return float(np.mean(high[-count:])) - PERIOD / 2


def figures(t, waves, count=MEASURE_CYCLES, settled=True):
    """Every quantity of one run, in seconds, from waveforms sampled on a common time axis."""
    level = 0.5 * float(np.mean(waves["VREGL"]))
    if not 0.15 < level < 0.4:
        raise MeasureError(f"VREG of {2 * level:.3f} V is outside the line's range")
    lock, spread = pair_delay(t, (waves["L"], waves["LB"]), (waves["P2"], waves["P6"]), count)
    if settled and spread > SETTLE_SPREAD:
        raise MeasureError(f"L to P2 moves by {spread * 1e12:.2f} ps over {count} cycles")
    half, _ = pair_delay(t, (waves["P2"], waves["P6"]), (waves["P4"], waves["P0"]), count)
    duty_l = pair_high_time(t, waves["L"], waves["LB"], count)
    duty_p4 = pair_high_time(t, waves["P4"], waves["P0"], count)
    return {
        "vreg": 2 * level,
        "lock": lock,
        "half": half - QUARTER,
        "duty": 0.5 * (duty_l + duty_p4),
        "duty_l": duty_l,
        "duty_p4": duty_p4,
        "rise": spacings(t, waves, level, "rise", count),
        "fall": spacings(t, waves, level, "fall", count),
        "line_current": float(np.mean(waves["ILINE"])),
        "rx_current": float(np.mean(waves["IRX"])),
    }


def worst_error(errors):
    """max(worst single value, |mean| + 3 sigma of each quantity) over seeds; errors[seed][quantity]."""
    errors = np.asarray(errors, float)
    if errors.ndim != 2 or errors.shape[0] < 2 or errors.shape[1] < 1:
        raise MeasureError("errors need two seeds or more and one quantity or more")
    if not np.all(np.isfinite(errors)):
        raise MeasureError("an error value is missing")
    single = float(np.max(np.abs(errors)))
    spread = float(np.max(np.abs(errors.mean(axis=0)) + 3 * errors.std(axis=0, ddof=1)))
    return max(single, spread)


def trim_solution(base, jacobian, targets):
    """Continuous (vref, htrim, dtrim) steps that move base (lock, half, duty) onto targets."""
    jacobian = np.asarray(jacobian, float)
    if jacobian.shape != (3, 3):
        raise MeasureError("the trim jacobian must be 3 x 3")
    rows = np.abs(jacobian).max(axis=1)
    if not np.all(rows > 0) or np.linalg.cond(jacobian / rows[:, None]) > 1e9:
        raise MeasureError("the trim jacobian is singular")
    return np.linalg.solve(jacobian, np.asarray(targets, float) - np.asarray(base, float))


def vref_for(base_lock, base_vref, slope, target=QUARTER):
    if not slope < 0:
        raise MeasureError(f"L to P2 delay does not fall with VREF (slope {slope:.3g} s/V)")
    return base_vref + (target - base_lock) / slope


def read_raw_state(path):
    """Node voltages at the last point of an ngspice rawfile, by lower-case node name."""
    return rawfile.node_state(rawfile.read(path))


class Line:
    """Receiver and line with their loads on the real regulator, one deck a run.

    The line and the receiver's latches have no reliable operating point, so the first run starts
    with uic from the regulator's own operating point and complementary taps. uic leaves the
    devices' internal nodes at 0 V, and the kick that follows takes the regulator tens of cycles to
    shed. Every later run therefore starts without uic from a whole state held by .ic, whose
    operating point is consistent.
    """

    def __init__(self, folder, spice, band, with_trims=True, full_loads=False):
        self.folder = Path(folder)
        self.full_loads = full_loads
        self.spice = Path(spice)
        self.band = band
        texts = [(self.spice / f"{name}.sp").read_text() for name in ("rx", "dstage", "dline")]
        self.cells = netlist.subcircuits(texts)
        ports = self.cells["dline"][0]
        self.trims = with_trims and "HT0" in ports
        self.vdd = ngspice.corner()["vdd"]
        self.runs = 0
        self.state = None
        self.lock = threading.Lock()

    def source_lines(self, vref):
        width = PERIOD / 2 - EDGE
        return ["Vvdd VDD 0 {vdd}",
                f"Vckp SP 0 PULSE({INPUT_LOW} {INPUT_HIGH} 0 {EDGE:g} {EDGE:g} {width:.6g} {PERIOD:.6g})",
                f"Vckn SN 0 PULSE({INPUT_HIGH} {INPUT_LOW} 0 {EDGE:g} {EDGE:g} {width:.6g} {PERIOD:.6g})",
                f"Rckp SP CKIN_P {SOURCE_OHMS}", f"Rckn SN CKIN_N {SOURCE_OHMS}", "",
                "* line supply",
                f"Vref VSET 0 {vref:.5f}", f"Rdac VSET VREF {{{DAC_OHMS}*rfac}}",
                "Xldo VREF VDD VREG VDD 0 ldo"]

    def regulator_state(self, vref, load_ohms):
        """Operating point of the regulator alone into a resistor that draws the line's current."""
        folder = self.folder / "warm"
        folder.mkdir(parents=True, exist_ok=True)
        (folder / ".spiceinit").write_text((self.folder / ".spiceinit").read_text())
        lines = ["spacing bench, regulator operating point", *ngspice.header(folder), "",
                 *self.source_lines(vref)[0:1], *self.source_lines(vref)[6:],
                 f"Rload VREG 0 {load_ohms:.6g}",
                 ".control", "op", "set filetype=ascii", "write op.raw", "echo habqdll_done", ".endc", ".end"]
        ngspice.run("\n".join(lines) + "\n", folder, "op", minutes=5)
        state = read_raw_state(folder / "op.raw")
        return {node: value for node, value in state.items() if node.startswith("xldo.") or node in ("vref", "vreg")}

    def initial(self, state, vref_shift=0.0):
        """.ic lines from a state, with the regulator's reference-side nodes moved by vref_shift."""
        follow = {"vref", "vreg", "xldo.tail"}
        values = {node: value + (vref_shift if node in follow else 0.0)
                  for node, value in state.items() if node not in self.driven()}
        items = sorted(values.items())
        return [".ic " + " ".join(f"v({node})={value:.6g}" for node, value in items[k:k + 8])
                for k in range(0, len(items), 8)]

    def deck(self, seed, vref, htrim, dtrim, scale, initial, cycles, keep_state, uic):
        rng = np.random.default_rng(seed)
        tag = f"s{seed}"
        rx_lines, rx_name = mismatch.copies(self.cells, "rx", tag, rng, scale)
        line_lines, line_name = mismatch.copies(self.cells, "dline", tag, rng, scale)
        lines = [f"spacing bench, seed {seed}", *ngspice.header(self.folder), *self.extra_includes(), "",
                 *rx_lines, *line_lines, "", *self.source_lines(vref),
                 "* current probes of the line and the receiver",
                 "Vmline VREG VREGL 0", "Vmrx VDD VDDRX 0", ""]
        lines.append(f"Xrx CKIN_P CKIN_N CK CKB CKD VDDRX VREGL 0 {rx_name}")
        trims = ""
        if self.trims:
            trims = " ".join([f"HT{k}" for k in range(TRIM_BITS)] + [f"DT{k}" for k in range(TRIM_BITS)]) + " "
            levels = {**trim_levels("HT", htrim), **trim_levels("DT", dtrim)}
            lines += [f"V{name} {name} 0 {'{vdd}' if level else 0}" for name, level in levels.items()]
        lines.append(f"Xline CK CKB L LB P0 P1 P2 P3 P4 P5 P6 P7 BT1 BT2 BT3 {trims}VREGL 0 {line_name}")
        lines += [f"Vbt{k} BT{k} 0 {'{vdd}' if self.band >= k else 0}" for k in (1, 2, 3)]
        lines += ["", *self.loads(), "", *initial, ""]
        stop = cycles * PERIOD
        start = stop - (MEASURE_CYCLES + 1.5) * PERIOD
        probes = " ".join([f"v({name})" for name in WAVES[:-2]] + ["i(Vmline)", "i(Vmrx)"])
        lines += [".options method=trap", f".tran 1p {stop:.6g} {start:.6g} {STEP}{' uic' if uic else ''}",
                  ".control", "run", f"wrdata {tag}.dat {probes}"]
        if keep_state:
            # binary, since an ascii file of the kept cycles is 28 MB and slow to write and read
            lines += ["set filetype=binary", "write state.raw"]
        lines += ["echo habqdll_done", ".endc", ".end"]
        return "\n".join(lines) + "\n"

    def driven(self):
        """Nets held by sources, and the far sides of the current probes, which take no .ic."""
        nets = {"vdd", "vset", "sp", "sn", "vregl", "vddrx", "bt1", "bt2", "bt3"}
        nets |= {f"{prefix}{k}" for prefix in ("ht", "dt") for k in range(TRIM_BITS)}
        nets |= {f"{prefix}{k}" for prefix in ("pa", "pab", "pb", "pbb") for k in range(4)}
        nets |= {f"{prefix}{k}" for prefix in ("w", "wb") for k in range(16)}
        nets |= {"ls0", "ls1", "ls2", "rs0", "rs1", "rs2", "dm"}
        return nets

    def extra_includes(self):
        """The selector, when it exists and the header does not bring it."""
        path = self.spice / "dsel.sp"
        if not path.exists() or "dsel" in ngspice.LEAVES:
            return []
        netlist_file = os.environ.get("SIGNOFF_NETLIST")
        if netlist_file and ".subckt dsel " in Path(netlist_file).read_text().lower():
            return []
        return [f".include {path}"]

    def loads(self):
        lines = ["* detector inputs"]
        if (self.spice / "dsel.sp").exists():
            lines += ["Vls0 LS0 0 {vdd}", "Vls1 LS1 0 0", "Vls2 LS2 0 0",
                      "Vrs0 RS0 0 0", "Vrs1 RS1 0 {vdd}", "Vrs2 RS2 0 0", "Vdm DM 0 0",
                      "Xsel L LB P2 P6 P4 P0 LS0 LS1 LS2 RS0 RS1 RS2 DM LO LOB RF RFB VREG 0 dsel"]
            buffered = ["LO", "LOB", "RF", "RFB"]
        else:
            buffered = ["L", "LB", "P2", "P6"]
        # the mixer's input inverters; its switch stacks sit one inverter further on
        for net in buffered:
            lines += [f"Nmx_{net}_p MX_{net} {net} VREG VREG pmos_rvt nfin={MIXER_INPUT_FINS}",
                      f"Nmx_{net}_n MX_{net} {net} 0 0 nmos_rvt nfin={MIXER_INPUT_FINS}",
                      f"Cw_MX_{net} MX_{net} 0 {{cwire}}"]
        lines += ["* false-lock sampler", "Xfls L P1 P3 S45 S135 VDD VREG 0 flsamp"]
        lines += ["* interpolator at code 0, and its output buffer"]
        controls = {}
        for k in range(4):
            controls[f"PA{k}"], controls[f"PAB{k}"] = (1, 0) if k == 0 else (0, 1)
            controls[f"PB{k}"], controls[f"PBB{k}"] = (1, 0) if k == 0 else (0, 1)
        for k in range(16):
            controls[f"W{k}"], controls[f"WB{k}"] = 0, 1
        lines += [f"Vpi_{name} {name} 0 {'{vdd}' if level else 0}" for name, level in controls.items()]
        order = ([f"PA{k}" for k in range(4)] + [f"PAB{k}" for k in range(4)] + [f"PB{k}" for k in range(4)]
                 + [f"PBB{k}" for k in range(4)] + [f"W{k}" for k in range(16)] + [f"WB{k}" for k in range(16)])
        if self.full_loads:
            lines.append("Xpi " + " ".join(TAPS + order) + " PIOUT VREG 0 pi")
            lines += ["Xob PIOUT CKOUT VDD VREG 0 obuf", "Cload CKOUT 0 {20f*cfac}"]
        else:
            lines += self.pi_selects()
            lines.append("Xpi " + " ".join(TAPS + order) + " PIOUT VREG 0 pisel")
        lines += ["* divider clock input",
                  "Nckd_p YCKD CKD VDD VDD pmos_rvt nfin=2", "Nckd_n YCKD CKD 0 0 nmos_rvt nfin=2",
                  "Cw_YCKD YCKD 0 {cwire}"]
        return lines

    def pi_selects(self):
        """The interpolator's tap selects and bus buffers, without the slices behind the buses."""
        cells = netlist.subcircuits([(ngspice.ROOT / "spice" / "pi.sp").read_text()])
        ports, body = cells["pi"]
        gates = {port.upper() for port in ports if port.upper() not in ("OUT", "VREG", "VSS")}
        gates |= {"SELA", "SELB", "MIDA", "MIDB"}
        kept, nodes = [], set()
        for line in body:
            words = line.split()
            if netlist.kind(line) == "transistor" and words[2].upper() in gates:
                kept.append(line)
                nodes |= {word.upper() for word in words[1:5]}
        if len(kept) < 36:
            raise MeasureError(f"pi.sp gives {len(kept)} select devices, 36 expected")
        wires = [line for line in body if netlist.kind(line) == "wire" and line.split()[1].upper() in nodes]
        return [f".subckt pisel {' '.join(ports)}", *kept, *wires, ".ends pisel"]

    def simulate(self, seed, vref, htrim, dtrim, scale, initial, cycles, keep_state=False, settled=True,
                 uic=False):
        folder = self.folder / f"seed{seed}"
        folder.mkdir(parents=True, exist_ok=True)
        (folder / ".spiceinit").write_text((self.folder / ".spiceinit").read_text())
        name = f"v{vref * 1e4:.0f}_h{htrim}_d{dtrim}" + ("" if scale else "_nominal")
        deck = self.deck(seed, vref, htrim, dtrim, scale, initial, cycles, keep_state, uic)
        _, cpu = ngspice.run(deck, folder, name, minutes=20)
        with self.lock:
            self.runs += 1
        waves = measure.read_wrdata(folder / f"s{seed}.dat", WAVES)
        t = waves["L"][0]
        result = figures(t, {key: value for key, (_, value) in waves.items()}, settled=settled)
        result.update(vref=vref, htrim=htrim, dtrim=dtrim, seed=seed, scale=scale, cpu=cpu)
        if keep_state:
            result["state"] = read_raw_state(folder / "state.raw")
        return result

    def warm_up(self, vref, current):
        """Nominal runs long enough for the regulator to settle under the running line. The first
        starts with uic from the regulator's operating point into current, the second from the
        first's whole state, and the second's end state starts every later run but the reruns."""
        state = self.regulator_state(vref, vref / current)
        vreg = state["vreg"]
        start = {**state, "ck": 0.0, "ckb": vreg, "xrx.vddp": self.vdd}
        start.update({net.lower(): (0.0 if net in ("L", "P1", "P2", "P3", "P4") else vreg)
                      for net in ("L", "LB", *TAPS)})
        result = self.simulate(0, vref, TRIM_CENTRE, TRIM_CENTRE, 0.0, self.initial(start), WARM_CYCLES // 2,
                               True, False, uic=True)
        if not result["line_current"] > 0:
            raise MeasureError(f"the line draws {result['line_current']:.3g} A from VREG")

        # a start from a whole state is consistent, so this run needs no uic and has no start kick
        result = self.simulate(0, vref, TRIM_CENTRE, TRIM_CENTRE, 0.0, self.initial(result.pop("state")),
                               WARM_CYCLES, True, True)
        self.state = result.pop("state")
        self.state_vref = vref
        return result

    def run(self, seed, vref, htrim=TRIM_CENTRE, dtrim=TRIM_CENTRE, scale=1.0, keep_state=False):
        if self.state is None:
            raise MeasureError("the warm-up run has not been made")
        initial = self.initial(self.state, vref - self.state_vref)
        return self.simulate(seed, vref, htrim, dtrim, scale, initial, SETTLE_CYCLES + MEASURE_CYCLES + 1,
                             keep_state)

    def rerun(self, start, vref, htrim, dtrim):
        """A run of start's deck from start's end state, at other trims or another VREF."""
        if "state" not in start:
            raise MeasureError(f"seed {start['seed']}: the run to start from kept no state")
        initial = self.initial(start["state"], vref - start["vref"])
        return self.simulate(start["seed"], vref, htrim, dtrim, start["scale"], initial,
                             RERUN_SETTLE_CYCLES + MEASURE_CYCLES + 1)


# band and first VREF guess of each corner, for the warm-up run; the band is the one band search
# takes with the window bottom near 0.44 V
START = {"tt": (1, 0.455), "ss": (0, 0.462), "ff": (2, 0.457)}
LOAD_GUESS_AMPS = 3e-3
TARGETS = (QUARTER, 0.0, 0.0)


def quantities(result):
    """The measured vector of a run: lock, half-line error, duty error, then every spacing."""
    return np.concatenate([[result["lock"], result["half"], result["duty"]], result["rise"], result["fall"]])


def nominal(line, vref_guess):
    """Lock VREF of the deck without mismatch and the response of every quantity to VREF and the trims."""
    probe = line.warm_up(vref_guess, LOAD_GUESS_AMPS)
    first = line.run(0, vref_guess, scale=0.0)
    second = line.run(0, vref_guess + VREF_PROBE, scale=0.0)
    slope = (second["lock"] - first["lock"]) / VREF_PROBE
    vref = vref_for(first["lock"], vref_guess, slope)
    if abs(vref - vref_guess) > 0.008:
        line.warm_up(vref, probe["line_current"])
        first = line.run(0, vref, scale=0.0)
        vref = vref_for(first["lock"], vref, slope)
        second = line.run(0, vref + VREF_PROBE, scale=0.0)
        slope = (second["lock"] - first["lock"]) / (vref + VREF_PROBE - first["vref"])
        vref = vref_for(first["lock"], first["vref"], slope)
    base = line.run(0, vref, scale=0.0)
    columns = [(quantities(second) - quantities(first)) / (second["vref"] - first["vref"])]
    if line.trims:
        htrim = line.run(0, vref, htrim=TRIM_CENTRE + TRIM_PROBE, scale=0.0)
        dtrim = line.run(0, vref, dtrim=TRIM_CENTRE + TRIM_PROBE, scale=0.0)
        columns += [(quantities(htrim) - quantities(base)) / TRIM_PROBE,
                    (quantities(dtrim) - quantities(base)) / TRIM_PROBE]
        if not columns[1][1] > 0:
            raise MeasureError("a higher HTRIM code does not lengthen stages 3 and 4")
        if not columns[2][2] > 0:
            raise MeasureError("a higher DTRIM code does not lengthen L's high time")
    return base, np.column_stack(columns)


def calibrate(line, seed, vref, jacobian):
    """Trims and lock of one seed: a run at the nominal lock, codes from the measured errors and
    steps, then runs at those codes until P2 sits within LOCK_TOLERANCE of 90 degrees."""
    first = line.run(seed, vref, keep_state=True)
    measured = quantities(first)
    untrimmed = measured + jacobian[:, 0] * (QUARTER - measured[0]) / jacobian[0, 0]
    htrim = dtrim = TRIM_CENTRE
    if line.trims:
        step = trim_solution(measured[:3], jacobian[:3, :3], TARGETS)
        dtrim = int(np.clip(round(TRIM_CENTRE + step[2]), 0, 2 ** TRIM_BITS - 1))

        # with DTRIM held at its code, which may sit at a range end, HTRIM follows from the rest
        held = measured[:2] + jacobian[:2, 2] * (dtrim - TRIM_CENTRE)
        pair = jacobian[:2, :2]
        step = np.linalg.solve(pair, np.asarray(TARGETS[:2]) - held)
        htrim = int(np.clip(round(TRIM_CENTRE + step[1]), 0, 2 ** TRIM_BITS - 1))
        shift = (jacobian[0, 1] * (htrim - TRIM_CENTRE) + jacobian[0, 2] * (dtrim - TRIM_CENTRE))
        vref = vref_for(measured[0] + shift, vref, jacobian[0, 0])
    else:
        vref = vref_for(measured[0], vref, jacobian[0, 0])
    runs = [line.rerun(first, vref, htrim, dtrim)]
    if abs(runs[-1]["lock"] - QUARTER) > LOCK_TOLERANCE:
        runs.append(line.rerun(first, vref_for(runs[-1]["lock"], vref, jacobian[0, 0]), htrim, dtrim))
    final = quantities(runs[-1])
    if len(runs) == 2:
        a, b = quantities(runs[0]), final
        if abs(b[0] - a[0]) < 1e-15:
            raise MeasureError(f"seed {seed}: two VREF settings give the same lock")
        final = a + (b - a) * (QUARTER - a[0]) / (b[0] - a[0])
    first.pop("state")
    return {"seed": seed, "untrimmed": untrimmed, "trimmed": final, "htrim": htrim, "dtrim": dtrim,
            "vref": runs[-1]["vref"], "first": first, "last": runs[-1]}


def cpu_seconds():
    """CPU time of this script and of every ngspice run it has waited for."""
    times = os.times()
    return times.user + times.system + times.children_user + times.children_system


def spacing_errors(vector):
    return np.asarray(vector[3:], float) - EIGHTH


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--seeds", type=int, default=SEEDS)
    parser.add_argument("--spice", type=Path, default=ngspice.ROOT / "spice")
    parser.add_argument("--band", type=int)
    parser.add_argument("--vref", type=float)
    parser.add_argument("--full-loads", action="store_true")
    parser.add_argument("--nominal", action="store_true", help="stop after the runs without mismatch")
    parser.add_argument("--workers", type=int, default=WORKERS)
    args = parser.parse_args()
    if args.seeds < 12:
        raise MeasureError("a mismatch figure needs 12 seeds or more")

    point = ngspice.corner()
    band, vref_guess = START[point["name"]]
    band = band if args.band is None else args.band
    vref_guess = vref_guess if args.vref is None else args.vref
    folder = ngspice.workdir("spacing")
    line = Line(folder, args.spice, band, full_loads=args.full_loads)
    base, jacobian = nominal(line, vref_guess)
    vref = vref_for(base["lock"], base["vref"], jacobian[0, 0])
    print(f"spacing: {point['name']} band {band}, nominal lock VREF {vref:.4f} V, VREG {base['vreg']:.4f} V, "
          f"{jacobian[0, 0] * 1e9:.3f} ps/mV", file=sys.stderr)
    if line.trims:
        print(f"trim steps: half-line {jacobian[1, 1] * 1e12:.3f} ps a HTRIM code, duty "
              f"{jacobian[2, 2] * 1e12:.3f} ps a DTRIM code", file=sys.stderr)
    else:
        print("spacing: the line has no trims, every figure is untrimmed", file=sys.stderr)

    print("nominal spacings, rise ps: " + " ".join(f"{v * 1e12:.2f}" for v in base["rise"]), file=sys.stderr)
    print("nominal spacings, fall ps: " + " ".join(f"{v * 1e12:.2f}" for v in base["fall"]), file=sys.stderr)
    print(f"nominal half-line {base['half'] * 1e12:+.3f} ps, duty L {base['duty_l'] * 1e12:+.3f} ps, "
          f"P4 {base['duty_p4'] * 1e12:+.3f} ps", file=sys.stderr)
    if args.nominal:
        names = ["lock", "half", "duty"]
        for row, name in enumerate(names):
            print(f"response of {name}: " + " ".join(f"{v:.4g}" for v in jacobian[row]), file=sys.stderr)
        print(f"line_current_ma = {base['line_current'] * 1e3:.4f}")
        print(f"spacing_runs = {line.runs}")
        print(f"spacing_cpu_s = {cpu_seconds():.1f}")
        return

    seeds = list(range(1, args.seeds + 1))
    with ThreadPoolExecutor(max_workers=max(1, args.workers)) as pool:
        results = list(pool.map(lambda seed: calibrate(line, seed, vref, jacobian), seeds))

    trimmed = np.array([spacing_errors(r["trimmed"]) for r in results])
    untrimmed = np.array([spacing_errors(r["untrimmed"]) for r in results])
    for r in results:
        error = spacing_errors(r["trimmed"])
        print(f"seed {r['seed']}: HTRIM {r['htrim']} DTRIM {r['dtrim']} VREF {r['vref']:.4f} V, half-line "
              f"{r['first']['half'] * 1e12:+.2f} ps, duty {r['first']['duty'] * 1e12:+.2f} ps (L "
              f"{r['first']['duty_l'] * 1e12:+.2f}, P4 {r['first']['duty_p4'] * 1e12:+.2f}) untrimmed, "
              f"worst {np.max(np.abs(error)) * 1e12:.2f} ps", file=sys.stderr)
    names = [f"{edge}_p{k}_p{(k + 1) % 8}" for edge in ("rise", "fall") for k in range(8)]
    for k, name in enumerate(names):
        print(f"spacing {name}: mean {trimmed[:, k].mean() * 1e12:+.2f} ps, sigma {trimmed[:, k].std(ddof=1) * 1e12:.2f} ps, "
              f"worst {np.max(np.abs(trimmed[:, k])) * 1e12:.2f} ps; untrimmed mean {untrimmed[:, k].mean() * 1e12:+.2f}, "
              f"sigma {untrimmed[:, k].std(ddof=1) * 1e12:.2f}", file=sys.stderr)
    for k, name in enumerate(names):
        print(f"mean_{name}_ps = {trimmed[:, k].mean() * 1e12:.3f}")
        print(f"sigma_{name}_ps = {trimmed[:, k].std(ddof=1) * 1e12:.3f}")
    print(f"nominal_worst_ps = {np.max(np.abs(spacing_errors(quantities(base)))) * 1e12:.3f}")
    print(f"worst_error_untrimmed_ps = {worst_error(untrimmed) * 1e12:.3f}")
    print(f"worst_error_ps = {worst_error(trimmed) * 1e12:.3f}")
    print(f"line_current_ma = {base['line_current'] * 1e3:.4f}")
    print(f"rx_vdd_current_ma = {base['rx_current'] * 1e3:.4f}")
    print(f"spacing_seeds = {len(seeds)}")
    print(f"spacing_runs = {line.runs}")
    print(f"spacing_cpu_s = {cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, ngspice.SimulationError, OSError, ValueError) as error:
        print(f"spacing bench failed: {error}", file=sys.stderr)
        sys.exit(1)
