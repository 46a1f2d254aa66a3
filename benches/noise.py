#!/usr/bin/env python3
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from habqdll import measure, netlist, ngspice, rawfile  # noqa: E402
from habqdll.measure import MeasureError  # noqa: E402
import band  # noqa: E402
import pi  # noqa: E402
import rdac  # noqa: E402

FREQUENCY = 3.2e9
PERIOD = 1 / FREQUENCY
# Maximum steps, in order. At ff the 3 ps step stopped with "timestep too small" at the input
# pins; both runs then repeat at the next step, since their edges are compared.
STEPS = ("3p", "2.5p")

# jitter band of the specification
LOW_HZ = 1e6
HIGH_HZ = 1.6e9

# The loop tracks VREG below its bandwidth, which stays under 10 MHz (Architecture, Budgets).
# VREG noise is weighted by the first-order high-pass f^2 / (f^2 + TRACKING_HZ^2).
TRACKING_HZ = 10e6

# lock points of the loop bench in the CI sign-off run of commit a3e0020, as (band, DAC code)
LOCK = {"tt": (1, 14), "ss": (0, 24), "ff": (2, 14)}

# interpolator code 0 reads P0 through P4, the longest path through the line
PI_CODE = 0

# external gate pairs on each line output besides the interpolator (mixer buffers, sampler)
LOADS = {"L": 2, "LB": 1, "P1": 1, "P2": 1, "P3": 1, "P6": 1}

WARM_CYCLES = 4
VREG_CYCLES = 4

# Nodes on the path of a rising CKOUT edge at code 0, input first: source, node, its edge, the
# complementary node kicked with the opposite charge, kick charge and number of instants. Each
# charge lifts its node by about 1.5% of its swing at the end of the kick (tt); twice that on the
# receiver's coupled nodes toggled the next inverter.
PATH = [
    ("receiver", "xrx.outn", "rise", "xrx.outp", 0.01e-15, 2),
    ("receiver", "xrx.xn", "rise", "xrx.xp", 0.01e-15, 2),
    ("receiver", "xrx.yn", "fall", "xrx.yp", 0.05e-15, 2),
    ("receiver", "ckb", "rise", "ck", 0.13e-15, 2),
    ("line", "l", "fall", "lb", 0.7e-15, 3),
    ("line", "p5", "rise", "p1", 0.7e-15, 3),
    ("line", "p2", "fall", "p6", 0.7e-15, 3),
    ("line", "p7", "rise", "p3", 0.7e-15, 3),
    ("line", "p4", "fall", "p0", 0.7e-15, 3),
    ("interpolator", "xpi.sela", "rise", None, 0.01e-15, 3),
    ("interpolator", "xpi.mida", "fall", None, 0.04e-15, 2),
    ("interpolator", "xpi.busa", "rise", None, 0.05e-15, 1),
    ("interpolator", "xpi.xs0.g", "rise", None, 0.003e-15, 2),
    ("interpolator", "xpi.mix", "fall", None, 0.26e-15, 3),
    ("interpolator", "piout", "rise", None, 0.003e-15, 2),
    ("buffer", "xobuf.inb", "fall", None, 0.003e-15, 2),
    ("buffer", "xobuf.xup.x", "fall", "xobuf.xup.y", 0.006e-15, 2),
    ("buffer", "xobuf.up", "rise", None, 0.008e-15, 2),
    ("buffer", "xobuf.mid", "fall", None, 0.015e-15, 2),
    ("buffer", "ckout", "rise", None, 0.22e-15, 2),
]
SOURCES = ("receiver", "line", "interpolator", "buffer", "vreg")

# at code 0 all 16 slices pass bus A, and each gate node carries its own noise
COPIES = {"xpi.xs0.g": 16}

# block instances whose devices make each source's noise
BLOCKS = {"receiver": "xrx", "line": "xline", "interpolator": "xpi", "buffer": "xobuf"}

# held decks whose free nets need a shunt to find their DC solution
SHUNTED = {"line", "interpolator"}

# no node of the IP carries a noise current above this, so a larger density is a failed solution
DENSITY_LIMIT = 1e-9

KICK_WIDTH = 2e-12
# a kick must move its edge by more than this, or the run did not see it
KICK_FLOOR = 1e-15
# the change a kick makes on its own node must stay small against the swing
KICK_SWING_LIMIT = 0.1

# the regulator output takes a slow charge step to give the edge's VREG sensitivity
VREG_CHARGE = 100e-15

NOISE_SWEEP = "dec 10 1e6 1e11"


class NoiseError(MeasureError):
    pass


def subfolder(folder, name):
    path = Path(folder) / name
    path.mkdir(parents=True, exist_ok=True)
    (path / ".spiceinit").write_text(f"set num_threads=1\nset ngbehavior=hsa\nosdi {ngspice.OSDI}\n")
    return path


# deck

def chain_lines(band_number, code, vdd):
    """Receiver, reference, regulator, line, interpolator and buffer at a lock point."""
    lines = band.common_lines(vdd, FREQUENCY)
    levels = band.select_levels(code, vdd)
    levels.update(band.band_levels(band_number, vdd))
    lines += [f".param {name}={value:g}" for name, value in levels.items()]
    lines += ["", "* line, trims at code 16",
              "Xline CK CKB L LB P0 P1 P2 P3 P4 P5 P6 P7 BT1 BT2 BT3 0 0 0 0 VDD 0 0 0 0 VDD VREG 0 dline",
              "", "* mixer and sampler inputs"]
    lines += band.gate_load_lines(LOADS)
    lines += ["", "* interpolator and output buffer"]
    for name, level in pi.code_controls(PI_CODE).items():
        lines.append(f"Vc{name} {name} 0 {'{vdd}' if level else 0}")
    ports = ([f"P{k}" for k in range(8)] + [f"PA{k}" for k in range(4)] + [f"PAB{k}" for k in range(4)]
             + [f"PB{k}" for k in range(4)] + [f"PBB{k}" for k in range(4)]
             + [f"W{k}" for k in range(16)] + [f"WB{k}" for k in range(16)])
    lines += ["Xpi " + " ".join(ports) + " PIOUT VREG 0 pi",
              "Xobuf PIOUT CKOUT VDD VREG 0 obuf",
              "Cload CKOUT 0 20f"]
    return lines


def preset_deck(folder, band_number, code, vdd):
    lines = ["* noise presets"] + ngspice.header(folder) + band.common_lines(vdd, FREQUENCY)
    lines += [f"Rline VREG 0 {band.line_load(band_number, FREQUENCY):g}", band.PRESET_GUESS, ".options rshunt=1e10",
              ".control"] + band.alter_lines(band_number, code, vdd)
    lines += ["reset", "op", "echo preset_point 0", "print all", "echo habqdll_done", ".endc", ".end"]
    return "\n".join(lines)


def kick_lines(kicks, sign=1):
    """One current source a node, each kick a triangle of KICK_WIDTH carrying its charge."""
    by_node = {}
    for node, time, charge in kicks:
        by_node.setdefault(node, []).append((time, sign * charge))
    lines = []
    for index, (node, pulses) in enumerate(sorted(by_node.items())):
        points = [(0.0, 0.0)]
        for time, charge in sorted(pulses):
            peak = 2 * charge / KICK_WIDTH
            points += [(time, 0.0), (time + KICK_WIDTH / 2, peak), (time + KICK_WIDTH, 0.0)]
        pwl = " ".join(f"{t:.6e} {i:.6e}" for t, i in points)
        lines.append(f"Ikick{index} 0 {node} PWL({pwl})")
    return lines


def vreg_step_lines(start, charge):
    """A charge spread evenly over one period into VREG, with 2 ps edges."""
    current = charge / PERIOD
    points = [(0.0, 0.0), (start, 0.0), (start + KICK_WIDTH, current), (start + PERIOD, current),
              (start + PERIOD + KICK_WIDTH, 0.0)]
    return ["Ivstep 0 VREG PWL(" + " ".join(f"{t:.6e} {i:.6e}" for t, i in points) + ")"]


def transient_deck(folder, chain, presets, stop, saved, step, extra=()):
    free = sorted(set(presets) - band.DRIVEN)
    lines = ["* noise sensitivity run"] + ngspice.header(folder) + chain + list(extra)
    lines += [".ic " + " ".join(f"v({node})={presets[node]:.6g}" for node in free)]
    lines += [".ic " + " ".join(f"v({net})={value:.6g}" for net, value in band.tap_start(presets["vreg"]).items())]
    lines += [".save " + " ".join(f"v({net})" for net in saved)]
    lines += [".options method=trap", ".control", "set filetype=binary",
              f"tran {step} {stop:.6e} 0 {step} uic", "write run.raw", "echo habqdll_done", ".endc", ".end"]
    return "\n".join(lines)


# raw files and spectra

def read_raw(path):
    """Vectors of an ngspice raw file, binary or ascii, as {name: array} with lower-case names."""
    raw = rawfile.read(path)
    if len(next(iter(raw.values()))) < 2:
        raise NoiseError(f"{path} holds fewer than two points")
    return raw


def read_spectrum(path, frequencies, limit=DENSITY_LIMIT):
    """Noise density in A^2/Hz from a wrdata file of onoise_spectrum (A/sqrt(Hz) through a 1 ohm sense)."""
    path = Path(path)
    if not path.exists():
        raise NoiseError(f"{path} is missing")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise NoiseError(f"{path} is garbled: {error}") from None
    if data.shape != (len(frequencies), 2):
        raise NoiseError(f"{path}: {data.shape} values for {len(frequencies)} frequencies")
    if not np.allclose(data[:, 0], frequencies, rtol=1e-6):
        raise NoiseError(f"{path}: frequencies differ from the sweep")
    density = data[:, 1]
    if not np.all(np.isfinite(density)) or np.any(density <= 0):
        raise NoiseError(f"{path}: a density is not a positive number")
    if np.any(density > limit):
        raise NoiseError(f"{path}: a density of {np.max(density):.3g} is above {limit:g}")
    return density ** 2


def sweep_frequencies(sweep=NOISE_SWEEP):
    kind, per_decade, start, stop = sweep.split()
    if kind != "dec":
        raise ValueError(f"sweep {sweep} is not per decade")
    count = int(round(np.log10(float(stop) / float(start)) * int(per_decade))) + 1
    return np.logspace(np.log10(float(start)), np.log10(float(stop)), count)


# arithmetic

def band_integral(frequencies, density, low=LOW_HZ, high=HIGH_HZ):
    """Integral of a density over [low, high], with each segment taken as a power law (exact for 1/f)."""
    f = np.asarray(frequencies, float)
    s = np.asarray(density, float)
    if f.ndim != 1 or f.size != s.size or f.size < 2 or np.any(np.diff(f) <= 0):
        raise NoiseError("a spectrum needs rising frequencies and one density for each")
    if not np.all(np.isfinite(s)) or np.any(s < 0):
        raise NoiseError("a density is negative or not finite")
    if not (f[0] <= low < high <= f[-1] * (1 + 1e-9)):
        raise NoiseError(f"band {low:g} to {high:g} Hz lies outside the spectrum {f[0]:g} to {f[-1]:g} Hz")

    def at(x):
        k = min(max(np.searchsorted(f, x) - 1, 0), f.size - 2)
        if s[k] > 0 and s[k + 1] > 0:
            slope = np.log(s[k + 1] / s[k]) / np.log(f[k + 1] / f[k])
            return s[k] * (x / f[k]) ** slope
        return s[k] + (s[k + 1] - s[k]) * (x - f[k]) / (f[k + 1] - f[k])

    edges = np.concatenate([[low], f[(f > low) & (f < high)], [high]])
    values = np.array([at(x) for x in edges])
    total = 0.0
    for f0, f1, s0, s1 in zip(edges, edges[1:], values, values[1:]):
        if s0 > 0 and s1 > 0:
            slope = np.log(s1 / s0) / np.log(f1 / f0)
            if abs(slope + 1) < 1e-9:
                total += s0 * f0 * np.log(f1 / f0)
            else:
                total += s0 * f0 / (slope + 1) * ((f1 / f0) ** (slope + 1) - 1)
        else:
            total += 0.5 * (s0 + s1) * (f1 - f0)
    return total


def loop_highpass(frequencies, corner=TRACKING_HZ):
    """Power transfer of VREG noise past the loop's tracking, f^2 / (f^2 + corner^2)."""
    f = np.asarray(frequencies, float)
    if not corner > 0:
        raise NoiseError("the tracking bandwidth must be positive")
    return f ** 2 / (f ** 2 + corner ** 2)


def rss(values):
    values = np.asarray(list(values), float)
    if values.size == 0 or not np.all(np.isfinite(values)) or np.any(values < 0):
        raise NoiseError("root sum of squares needs non-negative finite values")
    return float(np.sqrt(np.sum(values ** 2)))


def split_white(frequencies, density, floor_hz=1e8):
    """White level and the excess over it, as flicker.

    The white level is the lowest density above floor_hz. Near 100 GHz the density can rise
    again, where the noise of nets left free couples through device capacitance, so the top of
    the sweep alone would overstate it.
    """
    frequencies = np.asarray(frequencies, float)
    density = np.asarray(density, float)
    above = frequencies >= floor_hz
    if not np.any(above):
        raise NoiseError(f"the sweep does not reach {floor_hz:g} Hz")
    white = float(np.min(density[above]))
    return white, np.clip(density - white, 0.0, None)


def node_variance(sensitivity, widths, white, flicker, frequencies, rate=FREQUENCY, low=LOW_HZ, high=HIGH_HZ):
    """Edge variance in s^2 from the noise current of one node.

    sensitivity[k] is the edge shift per injected charge (s/C) at instant k, widths[k] the time
    the instant stands for, white[k] the white density (A^2/Hz, one-sided) and flicker[k] the
    excess density over frequencies at that instant's bias. White noise in separate windows is
    independent, and its charge over a window w has variance white * w / 2; the edge sequence it
    makes is white up to half the edge rate, of which the band takes its share. Flicker noise is
    slow against a cycle, so the instants of one node add in amplitude, taken with the same sign.
    """
    h = np.abs(np.asarray(sensitivity, float))
    w = np.asarray(widths, float)
    white = np.asarray(white, float)
    flicker = np.atleast_2d(np.asarray(flicker, float))
    if not (h.size == w.size == white.size == flicker.shape[0]) or np.any(w <= 0):
        raise NoiseError("every instant needs a sensitivity, a positive width and a density")
    share = min(1.0, (high - low) / (rate / 2))
    white_part = float(np.sum(h ** 2 * white / 2 * w)) * share
    amplitude = np.sum((h * w)[:, None] * np.sqrt(flicker), axis=0)
    flicker_part = band_integral(frequencies, amplitude ** 2, low, high)
    return white_part, flicker_part


def vreg_variance(sensitivity, frequencies, density, corner=TRACKING_HZ, low=LOW_HZ, high=HIGH_HZ):
    """Edge variance in s^2 from VREG noise (V^2/Hz) through a sensitivity in s/V, past the loop's high-pass."""
    weighted = sensitivity ** 2 * np.asarray(density, float) * loop_highpass(frequencies, corner)
    return band_integral(frequencies, weighted, low, high)


# timing

def transition(t, v, edge, before):
    """Last crossing of the given edge at mid-swing at or before a time, and the swing over slew."""
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    low, high = float(np.min(v)), float(np.max(v))
    if not high - low > 0.05:
        raise NoiseError("a path node does not swing")
    times = measure.crossings(t, v, 0.5 * (low + high), edge)
    times = times[times <= before]
    if times.size == 0:
        raise NoiseError(f"no {edge} edge before {before:.4g} s")
    slew = float(np.max(np.abs(np.diff(v) / np.diff(t))))
    return float(times[-1]), (high - low) / slew


def trace(t, waves, path, output_time, lag=0.25 * PERIOD):
    """Walk back from an output edge along the path: for each node the crossing that made the edge,
    its transition time and the crossing of the node after it.

    The crossing of each node is the last of its edge before the next node's crossing plus lag, so
    that a node coupled through a capacitor may cross a little after the node it drives.
    """
    result = [None] * len(path)
    later = output_time
    for index in range(len(path) - 1, -1, -1):
        node, edge = path[index]
        if node not in waves:
            raise NoiseError(f"no waveform of {node}")
        limit = output_time + 1e-12 if index == len(path) - 1 else later + lag
        crossing, width = transition(t, waves[node], edge, limit)
        result[index] = (crossing, width, later)
        later = crossing
    return result


def instants(crossing, width, successor, count):
    """Kick times and their widths, spread evenly from two transition times before the crossing
    up to the successor's crossing."""
    start = crossing - 2 * width
    stop = max(successor, crossing + 0.5 * width)
    span = (stop - start) / count
    return [start + (k + 0.5) * span for k in range(count)], [span] * count


def kick_schedule(traced, first_edge, edge_times):
    """Kicks (path index, instant index, time, width, target edge) with one kick aimed at each edge
    from first_edge on. traced holds (offset of the instant from the output edge, width) lists."""
    schedule = []
    edge = first_edge
    for index, offsets in enumerate(traced):
        for number, (offset, width) in enumerate(offsets):
            if edge >= len(edge_times):
                raise NoiseError("the run has too few edges for its kicks")
            schedule.append((index, number, edge_times[edge] + offset, width, edge))
            edge += 1
    return schedule


def edge_shifts(reference, kicked, targets, floor=KICK_FLOOR):
    """Shift of each target edge between the kicked and the reference run."""
    reference = np.asarray(reference, float)
    kicked = np.asarray(kicked, float)
    if reference.size != kicked.size or reference.size == 0:
        raise NoiseError(f"the kicked run has {kicked.size} output edges against {reference.size}")
    if np.any(np.abs(kicked - reference) > 0.25 * PERIOD):
        raise NoiseError("an output edge moved by more than a quarter period")
    targets = np.asarray(targets, int)
    if targets.size == 0 or targets.max() >= reference.size:
        raise NoiseError("a kick aims at an edge the run does not have")
    shifts = kicked[targets] - reference[targets]
    if not np.max(np.abs(shifts)) > floor:
        raise NoiseError("no kick moved the output edge")
    return shifts


def group_check(shifts, name, floor=KICK_FLOOR):
    if not np.max(np.abs(shifts)) > floor:
        raise NoiseError(f"kicks on {name} do not move the output edge")


def vreg_sensitivity(edge_shift, vreg_change):
    """Least-squares edge shift per volt of VREG (s/V)."""
    edge_shift = np.asarray(edge_shift, float)
    vreg_change = np.asarray(vreg_change, float)
    if edge_shift.size < 2 or edge_shift.size != vreg_change.size:
        raise NoiseError("VREG sensitivity needs two edges or more")
    if not np.max(np.abs(vreg_change)) > 1e-5:
        raise NoiseError("the VREG step did not move VREG")
    if not np.max(np.abs(edge_shift)) > KICK_FLOOR:
        raise NoiseError("the VREG step did not move the output edge")
    return float(np.sum(edge_shift * vreg_change) / np.sum(vreg_change ** 2))


# held decks for .noise

def strip_comment(line):
    return line.split(" $ ")[0].split("$")[0].rstrip() if "$" in line else line


def flatten(cells, instance):
    """Devices under an instance line as (name, nodes, rest) with nets named as ngspice names them."""
    words = [w for w in instance.split() if "=" not in w]
    name, child = words[0].lower(), words[-1].lower()
    ports = [w.lower() for w in words[1:-1]]
    devices = []

    def walk(cell, path, mapping):
        if cell not in cells:
            raise NoiseError(f"no subcircuit {cell}")
        formal, body = cells[cell]
        if len(formal) != len(mapping):
            raise NoiseError(f"{path} connects {len(mapping)} nets to {cell}'s {len(formal)} ports")
        nets = dict(zip((p.lower() for p in formal), mapping))

        def net(n):
            n = n.lower()
            if n in ("0", "gnd"):
                return "0"
            return nets.get(n, f"{path}.{n}")

        for line in body:
            parts = strip_comment(line).split()
            if not parts:
                continue
            head = parts[0].lower()
            if head.startswith("x"):
                plain = [w for w in parts if "=" not in w]
                walk(plain[-1].lower(), f"{path}.{head}", [net(n) for n in plain[1:-1]])
            elif head.startswith("n"):
                devices.append((f"{head}_{path}".replace(".", "_"), [net(n) for n in parts[1:5]], parts[5:]))
            elif head[0] in "rc":
                devices.append((f"{head}_{path}".replace(".", "_"), [net(n) for n in parts[1:3]], parts[3:]))
            else:
                raise NoiseError(f"{cell}: element {parts[0]} is not a transistor, resistor, capacitor or instance")

    walk(child, name, ports)
    return devices


def cell_texts():
    netlist_path = os.environ.get("SIGNOFF_NETLIST")
    texts = [Path(netlist_path).read_text()] if netlist_path else []
    names = ngspice.LEAVES if netlist_path is None else []
    texts += [(ngspice.ROOT / "spice" / f"{n}.sp").read_text() for n in names + ngspice.LEVELS
              if (ngspice.ROOT / "spice" / f"{n}.sp").exists()]
    return texts


def block_nets(devices):
    nets = []
    for _, nodes, _ in devices:
        for n in nodes:
            if n != "0" and n not in nets:
                nets.append(n)
    return nets


def held_nets(devices, ports, sensed):
    """Nets a bias point holds: every transistor gate, the block's ports and the sensed nodes.

    A net that only joins channels, resistors and capacitors (a stack node, a tail, a filtered
    supply) is left to its DC solution, because a source on it would hand a cascode device's
    channel noise to the output in full.
    """
    gates = {nodes[1] for name, nodes, _ in devices if name.startswith("n")}
    keep = gates | set(ports) | set(sensed)
    return [n for n in block_nets(devices) if n in keep]


def held_deck(folder, devices, nets, points, sweep=NOISE_SWEEP, shunt=False, guess=False):
    """The held nets on DC sources at each bias point in turn; .noise of the current into each sensed net.

    points is a list of ({net: volts}, [sensed nets], tag), with a value for every net of the
    block; the nets not held find their own DC solution. The sense is the holding source's own
    current through a 1 ohm current-controlled source, so the output density reads in A/sqrt(Hz).
    With guess, the deck holds one point and starts each free net's DC solution from that
    point's value (.nodeset), for a point whose free nets found a false solution in the shared deck.
    """
    if guess and len(points) != 1:
        raise NoiseError("a deck that starts from a guess holds one bias point")
    every = block_nets(devices)
    alias = {n: f"h{k}" for k, n in enumerate(every)}
    lines = ["* held bias points for noise"] + ngspice.header(folder)
    lines += ["Vnin NIN 0 dc 0 ac 1", "Rnin NIN 0 1k noisy=0"]
    for name, nodes, rest in devices:
        lines.append(" ".join([name] + [alias.get(n, n) for n in nodes] + rest))
    for n in nets:
        lines.append(f"V{alias[n]} {alias[n]} 0 dc 0")
    sensed = sorted({s for _, nodes, _ in points for s in nodes})
    for s in sensed:
        lines.append(f"Hs{alias[s]} S{alias[s]} 0 V{alias[s]} 1")
    # At ff, -40 C free nets of the line and the interpolator failed gmin and source stepping,
    # and 10 GOhm on every node solves them. The same shunt gave the level-up's Y node a density
    # of 6.5 A/sqrt(Hz) at tt, so only the decks that need it carry it.
    lines += [".options rshunt=1e10"] if shunt else []
    if guess:
        values = points[0][0]
        lines += [f".nodeset v({alias[n]})={values[n]:.6g}" for n in every if n not in nets and n in values]
    lines += [".control"]
    plot = 0
    files = []
    for values, nodes, tag in points:
        missing = [n for n in every if n not in values]
        if missing:
            raise NoiseError(f"no bias value for {', '.join(missing[:5])}")
        lines += [f"alter V{alias[n]} dc={values[n]:.6g}" for n in nets]
        for s in nodes:
            plot += 2
            lines += [f"noise v(S{alias[s]}) Vnin {sweep}",
                      f"wrdata {tag}_{alias[s]}.txt noise{plot - 1}.onoise_spectrum"]
            files.append((tag, s, folder / f"{tag}_{alias[s]}.txt"))
    lines += ["echo habqdll_done", ".endc", ".end"]
    return "\n".join(lines), files


def vreg_noise_deck(folder, code, band_number, state, sweep=NOISE_SWEEP):
    """Reference DAC and regulator at the lock code, the line's current drawn by a noiseless resistor."""
    lines = ["* vreg noise"] + ngspice.header(folder) + rdac.dac_lines(code)
    lines += ["Xldo VREF EN VREG VDD 0 ldo", f"Rline VREG 0 {band.line_load(band_number, FREQUENCY):g} noisy=0",
              "Vnin NIN 0 dc 0 ac 1", "Rnin NIN 0 1k noisy=0", rdac.start_line(state)]
    lines += [".control", f"noise v(VREG) Vnin {sweep}", "wrdata vreg_noise.txt noise1.onoise_spectrum",
              "echo habqdll_done", ".endc", ".end"]
    return "\n".join(lines)


def noise_densities(folder, devices, chain, schedule, reference, frequencies):
    """Noise current density of each kicked node at the bias point of each of its kicks, as
    {(kick number, node): A^2/Hz over frequencies}."""
    t = reference["time"]
    densities = {}
    for source, block in devices.items():
        instance = next(entry for entry in chain if entry.split()[:1] == [BLOCKS[source].capitalize()])
        ports = [w.lower() for w in instance.split()[1:-1]]
        sensed = [n for entry in PATH if entry[0] == source for n in (entry[1], entry[3]) if n]
        nets = held_nets(block, ports, sensed)
        points = []
        for number, (index, _, time, _, _) in enumerate(schedule):
            if PATH[index][0] != source:
                continue
            values = {n: float(np.interp(time, t, reference[f"v({n})"])) for n in block_nets(block)}
            members = [PATH[index][1]] + ([PATH[index][3]] if PATH[index][3] else [])
            points.append((values, members, f"k{number}"))
        text, files = held_deck(folder, block, nets, points, shunt=source in SHUNTED)
        ngspice.run(text, folder, f"held_{source}", minutes=10)
        for point in points:
            tag = point[2]
            try:
                spectra = {node: read_spectrum(path, frequencies) for t, node, path in files if t == tag}
            except NoiseError as error:
                spectra = held_retry(folder, block, nets, point, source, frequencies, error)
            for node, density in spectra.items():
                densities[(int(tag[1:]), node)] = density
    return densities


def held_retry(folder, block, nets, point, source, frequencies, error):
    """One bias point again in its own deck, every free net started from its value in the
    reference run. At ff, -40 C a free net of the line (the dangling output of a fixed-load
    inverter) once settled at a false DC solution in the shared deck, with amperes of current
    in its holding sources and a flat density far above any device's. Fails if the retry fails."""
    retry = subfolder(folder, f"retry_{source}_{point[2]}")
    text, files = held_deck(retry, block, nets, [point], shunt=source in SHUNTED, guess=True)
    ngspice.run(text, retry, "held", minutes=10)
    try:
        spectra = {node: read_spectrum(path, frequencies) for _, node, path in files}
    except NoiseError as again:
        raise NoiseError(f"{error}; the retry from the reference run's values failed too: {again}") from None
    print(f"noise: bias point {point[2]} of the {source} deck retried from the reference run's values "
          f"after: {error}", file=sys.stderr)
    return spectra


# estimate

def sensitivity_runs(folder, chain, presets, stop, saved, level, step):
    """Reference run and kicked run at one maximum step, with the kick schedule."""
    # reference run
    reference_folder = subfolder(folder, "reference")
    ngspice.run(transient_deck(reference_folder, chain, presets, stop, saved, step), reference_folder,
                "reference", minutes=20)
    reference = read_raw(reference_folder / "run.raw")
    t = reference["time"]
    reference_edges = measure.crossings(t, reference["v(ckout)"], level, "rise")

    # kick times from the path's crossings before the last whole edge of the reference run
    first = int(np.searchsorted(reference_edges, WARM_CYCLES * PERIOD))
    if reference_edges.size < 4:
        raise NoiseError("the output has too few edges")
    output = reference_edges[-2]
    waves = {node: reference[f"v({node})"] for _, node, *_ in PATH}
    window = (t >= output - 2.5 * PERIOD) & (t <= output + 0.25 * PERIOD)
    traced = trace(t[window], {n: v[window] for n, v in waves.items()},
                   [(node, edge) for _, node, edge, *_ in PATH], output)
    offsets = []
    for (crossing, width, successor), entry in zip(traced, PATH):
        times, spans = instants(crossing, width, successor, entry[5])
        offsets.append([(time - output, span) for time, span in zip(times, spans)])
    schedule = kick_schedule(offsets, first, reference_edges)
    if min(entry[2] for entry in schedule) < PERIOD:
        raise NoiseError("a kick comes before the line has run a cycle")
    kicks = []
    for index, _, time, _, _ in schedule:
        _, node, _, partner, charge, _ = PATH[index]
        kicks.append((node, time, charge))
        if partner:
            kicks.append((partner, time, -charge))
    last_target = schedule[-1][4]
    step_start = reference_edges[last_target] + PERIOD
    if step_start + (VREG_CYCLES - 1) * PERIOD > stop:
        raise NoiseError("the run ends before the VREG step has been read")

    # kicked run
    kicked_folder = subfolder(folder, "kicked")
    extra = kick_lines(kicks) + vreg_step_lines(step_start, VREG_CHARGE)
    ngspice.run(transient_deck(kicked_folder, chain, presets, stop, saved, step, extra), kicked_folder,
                "kicked", minutes=20)
    kicked = read_raw(kicked_folder / "run.raw")
    kicked_edges = measure.crossings(kicked["time"], kicked["v(ckout)"], level, "rise")
    if kicked_edges.size != reference_edges.size:
        raise NoiseError(f"the kicked run has {kicked_edges.size} output edges against {reference_edges.size}")
    return reference, reference_edges, kicked, kicked_edges, schedule, step_start



def rj_estimate(folder):
    """Added random jitter of CKOUT's rising edge against the input, per source and in total (ps rms).

    An estimate from .noise at the bias points of the cycle and charge-kick sensitivities of the
    output edge (transistor-level ngspice), not a noise simulation of the running circuit.
    """
    folder = subfolder(folder, ".")
    point = ngspice.corner()
    vdd = point["vdd"]
    if point["name"] not in LOCK:
        raise NoiseError(f"no lock point for corner {point['name']}")
    band_number, code = LOCK[point["name"]]
    started = ngspice.total_cpu()

    # presets
    ngspice.run(preset_deck(folder, band_number, code, vdd), folder, "preset", minutes=5)
    presets = band.read_presets(folder / "preset.log", vdd, 1)[0]

    chain = chain_lines(band_number, code, vdd)
    cells = netlist.subcircuits(cell_texts())
    devices = {}
    for source, instance in BLOCKS.items():
        line = next((entry for entry in chain if entry.split()[:1] == [instance.capitalize()]), None)
        if line is None:
            raise NoiseError(f"the deck has no instance {instance}")
        devices[source] = flatten(cells, line)
    saved = sorted({n for d in devices.values() for n in block_nets(d)} | {"ckout", "vreg", "piout"})

    kick_count = sum(entry[5] for entry in PATH)
    stop = (WARM_CYCLES + kick_count + 3 + VREG_CYCLES) * PERIOD

    for step in STEPS:
        try:
            reference, reference_edges, kicked, kicked_edges, schedule, step_start = sensitivity_runs(
                folder, chain, presets, stop, saved, vdd / 2, step)
            break
        except ngspice.SimulationError as error:
            if "timestep too small" not in str(error).lower() or step == STEPS[-1]:
                raise
    t = reference["time"]
    last_target = schedule[-1][4]
    shifts = edge_shifts(reference_edges, kicked_edges, [entry[4] for entry in schedule])

    # kicks stay small against the swing of their node
    for index, _, time, _, _ in schedule:
        node = PATH[index][1]
        v_ref = np.interp(time + KICK_WIDTH, t, reference[f"v({node})"])
        v_kick = np.interp(time + KICK_WIDTH, kicked["time"], kicked[f"v({node})"])
        swing = np.ptp(reference[f"v({node})"])
        if abs(v_kick - v_ref) > KICK_SWING_LIMIT * swing:
            raise NoiseError(f"a kick on {node} moves it by {abs(v_kick - v_ref) * 1e3:.1f} mV, "
                             "too far for a sensitivity")

    # vreg sensitivity from the step
    after = [e for e in range(last_target + 3, reference_edges.size)
             if reference_edges[e] < step_start + VREG_CYCLES * PERIOD]
    step_shift = kicked_edges[after] - reference_edges[after]
    step_vreg = []
    for e in after:
        span = (t >= reference_edges[e] - PERIOD) & (t <= reference_edges[e])
        step_vreg.append(np.mean(np.interp(t[span], kicked["time"], kicked["v(vreg)"]) - reference["v(vreg)"][span]))
    vreg_per_volt = vreg_sensitivity(step_shift, step_vreg)

    # noise at each kick's bias point
    frequencies = sweep_frequencies()
    densities = noise_densities(subfolder(folder, "noise"), devices, chain, schedule, reference, frequencies)

    # jitter by source
    white, flicker = {s: 0.0 for s in SOURCES[:-1]}, {s: 0.0 for s in SOURCES[:-1]}
    sensitivity, node_jitter = {}, {}
    for index, (source, node, _, partner, charge, _) in enumerate(PATH):
        rows = [(number, entry) for number, entry in enumerate(schedule) if entry[0] == index]
        per_charge = np.array([shifts[number] / charge for number, _ in rows])
        group_check(per_charge * charge, node)
        members = [node] + ([partner] if partner else [])
        sensitivity[node] = per_charge
        node_total = 0.0
        # a kick on a pair moves both rails, so each rail is given half of the shift
        share = per_charge / len(members)
        widths = [entry[3] for _, entry in rows]
        for member in members:
            parts = [split_white(frequencies, densities[(number, member)]) for number, _ in rows]
            w_part, f_part = node_variance(share, widths, [part[0] for part in parts], [part[1] for part in parts],
                                           frequencies)
            copies = COPIES.get(member, 1)
            white[source] += copies * w_part
            flicker[source] += copies * f_part
            node_total += copies * (w_part + f_part)
        node_jitter[node] = float(np.sqrt(node_total)) * 1e12

    # vreg noise at the lock code
    noise_folder = folder / "noise"
    state, _ = rdac.joint_state(noise_folder, code, band.line_load(band_number, FREQUENCY))
    ngspice.run(vreg_noise_deck(noise_folder, code, band_number, state), noise_folder, "vreg_noise", minutes=5)
    vreg_density = read_spectrum(noise_folder / "vreg_noise.txt", frequencies, limit=1e-6)
    vreg = vreg_variance(vreg_per_volt, frequencies, vreg_density)

    result = {}
    for source in SOURCES[:-1]:
        result[f"{source}_ps"] = float(np.sqrt(white[source] + flicker[source])) * 1e12
        result[f"{source}_flicker_ps"] = float(np.sqrt(flicker[source])) * 1e12
    result["vreg_ps"] = float(np.sqrt(vreg)) * 1e12
    result["rj_ps"] = rss(result[f"{source}_ps"] for source in SOURCES)
    result["vreg_sensitivity_ps_per_mv"] = vreg_per_volt * 1e9
    result["vreg_untracked_ps"] = float(np.sqrt(vreg_variance(vreg_per_volt, frequencies, vreg_density,
                                                              corner=1e-3))) * 1e12
    for node, values in sensitivity.items():
        label = node.replace(".", "_")
        result[f"node_{label}_ps"] = node_jitter[node]
        result[f"peak_ps_per_fc_{label}"] = float(np.max(np.abs(values))) * 1e-3
    result["kicks"] = len(schedule)
    result["step_ps"] = float(step[:-1])
    result["cpu_s"] = ngspice.total_cpu() - started
    return result


def main():
    point = ngspice.corner()
    folder = ngspice.workdir(f"noise_{point['name']}")
    figures = rj_estimate(folder)
    band_number, code = LOCK[point["name"]]
    print(f"noise: {point['name']}, band {band_number} code {code}, interpolator code {PI_CODE}, "
          f"estimate from .noise at the cycle's bias points and charge-kick sensitivities", file=sys.stderr)
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (MeasureError, ngspice.SimulationError, netlist.NetlistError, OSError, ValueError) as error:
        print(f"noise: {error}", file=sys.stderr)
        sys.exit(1)
