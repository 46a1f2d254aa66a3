"""Running ngspice decks for the benches, inside or outside signoff."""

import atexit
import math
import numbers
import os
import re
import signal
import subprocess
import sys
from pathlib import Path

from habqdll import deck_cache

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
OSDI = PDK_ROOT / "asap7/models/osdi/bsimcmg.osdi"

# leaf cells, as listed in the signoff configuration; levels are included on top
LEAVES = ["rx", "lvlup", "ldo", "rdac", "dstage", "dsel", "mixer", "lpf", "sacomp",
          "div16", "flsamp", "pislice", "obuf"]
LEVELS = ["dline", "pi", "habqdll"]

CORNERS = {
    "tt": dict(process="TT", vdd=0.70, temp=25, rfac=1.0, cfac=1.0),
    "ss": dict(process="SS", vdd=0.665, temp=105, rfac=1.2, cfac=1.2),
    "ff": dict(process="FF", vdd=0.735, temp=-40, rfac=0.8, cfac=0.8),
}
CWIRE = 1.5e-16
OVERRIDES = ("vdd", "rfac", "cfac", "cwire")


class SimulationError(RuntimeError):
    pass


def corner():
    """The corner of this run: signoff's environment, else HABQDLL_CORNER (default tt)."""
    name = os.environ.get("SIGNOFF_CORNER") or os.environ.get("HABQDLL_CORNER", "tt")
    if name not in CORNERS:
        raise SimulationError(f"unknown corner {name}")
    values = dict(CORNERS[name], name=name)
    if os.environ.get("SIGNOFF_VDD"):
        values["vdd"] = float(os.environ["SIGNOFF_VDD"])
    if os.environ.get("SIGNOFF_TEMP"):
        values["temp"] = float(os.environ["SIGNOFF_TEMP"])
    if os.environ.get("HABQDLL_TEMP"):
        values["temp"] = float(os.environ["HABQDLL_TEMP"])
    values["cwire"] = CWIRE
    for key in OVERRIDES:
        text = os.environ.get(f"HABQDLL_{key.upper()}")
        if text:
            try:
                values[key] = float(text)
            except ValueError:
                raise SimulationError(f"HABQDLL_{key.upper()}={text!r} is not a number") from None
            if not values[key] > 0:
                raise SimulationError(f"HABQDLL_{key.upper()}={text!r} is not positive")
    return values


def overridden():
    """Corner values moved from the corner's own by HABQDLL_VDD, _RFAC, _CFAC or _CWIRE (crossings and
    doubled wire loads, run outside signoff)."""
    return [key for key in OVERRIDES if os.environ.get(f"HABQDLL_{key.upper()}")]


def header(workdir):
    """Lines that load models, corner parameters and every subcircuit."""
    lines = []
    signoff_header = os.environ.get("SIGNOFF_HEADER")
    if signoff_header:
        if overridden():
            raise SimulationError("HABQDLL_" + ", HABQDLL_".join(k.upper() for k in overridden())
                                  + " cannot act on signoff's corner header")
        lines.append(f".include {signoff_header}")
        temp = os.environ.get("HABQDLL_TEMP")
        if temp:
            lines.append(f".temp {temp}")
    else:
        point = corner()
        lines += [f"* {point['name']} temp={point['temp']}",
                  f".include {PDK_ROOT}/asap7/models/ngspice/7nm_{point['process']}.pm",
                  f".temp {point['temp']}",
                  f".param vdd={point['vdd']}",
                  f".param rfac={point['rfac']}",
                  f".param cfac={point['cfac']}",
                  f".param cwire={point['cwire']}"]
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if netlist:
        lines.append(f".include {netlist}")
    else:
        lines += [f".include {ROOT}/spice/{name}.sp" for name in LEAVES
                  if (ROOT / "spice" / f"{name}.sp").exists()]
    lines += [f".include {ROOT}/spice/{name}.sp" for name in LEVELS
              if (ROOT / "spice" / f"{name}.sp").exists()]
    return lines


def total_cpu():
    """CPU seconds of this process and every child it has waited for."""
    times = os.times()
    return times.user + times.system + times.children_user + times.children_system


def print_total_cpu():
    print(f"cpu_total_s = {total_cpu():.1f}", flush=True)


def is_bench():
    return Path(sys.argv[0]).resolve().parent == ROOT / "benches"


_cpu_report = []


def workdir(name):
    """A run folder of its own: $SIGNOFF_DIR/name under signoff, build/runs/CORNER_TEMP/name otherwise."""
    # every bench asks for a folder, so its whole CPU time is printed once at exit
    if is_bench() and not _cpu_report:
        _cpu_report.append(atexit.register(print_total_cpu))
    base = os.environ.get("SIGNOFF_DIR")
    if not base:
        point = corner()
        tag = "".join(f"_{key}{point[key]:g}" for key in overridden())
        base = str(ROOT / "build" / "runs" / f"{point['name']}_{point['temp']:g}{tag}")
    path = Path(base) / name
    path.mkdir(parents=True, exist_ok=True)
    write_spiceinit(path)
    return path


def write_spiceinit(folder):
    (Path(folder) / ".spiceinit").write_text(f"set num_threads=1\nset ngbehavior=hsa\nosdi {OSDI}\n")


MEASURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+)")
PARAMETERS = re.compile(r"^\*\s*parameters:(.*)$", re.MULTILINE)
BENCHES = ROOT / "benches"


def deck_path(deck):
    """benches/DECK.sp, which must exist."""
    path = BENCHES / f"{deck}.sp"
    if not path.is_file():
        raise SimulationError(f"no deck {path}")
    return path


def deck_parameters(deck):
    """Names on the '* parameters:' lines of benches/DECK.sp, in their order."""
    text = deck_path(deck).read_text()
    names = [name for line in PARAMETERS.findall(text) for name in line.split()]
    if len(set(names)) != len(names):
        raise SimulationError(f"{deck}.sp lists a parameter twice")
    return names


def number(value):
    """A .param value: the shortest text that reads back as the same float."""
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise SimulationError(f"{value!r} is not a number")
    if not math.isfinite(value):
        raise SimulationError(f"{value!r} is not finite")
    return str(int(value)) if isinstance(value, numbers.Integral) else repr(float(value))


def write_params(folder, deck, values, fragments=None):
    """Write folder/params.inc for benches/DECK.sp and the netlist fragments that the deck includes.

    params.inc holds the corner header and a .param line for every parameter that the deck lists.
    A listed parameter without a value, or a value for one that is not listed, fails.
    """
    folder = Path(folder)
    names = deck_parameters(deck)
    missing = [name for name in names if name not in values]
    extra = [name for name in values if name not in names]
    if missing or extra:
        raise SimulationError(f"{deck}.sp: " + "; ".join(
            part for part in (missing and "no value for " + ", ".join(missing),
                              extra and "not a parameter of the deck: " + ", ".join(extra)) if part))
    lines = [f"* parameters of {deck}.sp, written by its bench", *header(folder)]
    lines += [f".param {name}={number(values[name])}" for name in names]
    (folder / "params.inc").write_text("\n".join(lines) + "\n")
    for file, text in (fragments or {}).items():
        if Path(file).name != file:
            raise SimulationError(f"fragment {file} must be a plain file name")
        (folder / file).write_text(text if text.endswith("\n") else text + "\n")
    return folder / "params.inc"


def option(name):
    """The value after --NAME on a bench's command line, else None."""
    if not is_bench() or f"--{name}" not in sys.argv:
        return None
    index = sys.argv.index(f"--{name}")
    if index + 1 >= len(sys.argv) or sys.argv[index + 1].startswith("--"):
        raise SimulationError(f"--{name} needs a value")
    return sys.argv[index + 1]


def add_hand_options(parser):
    """--params and --deck for a bench that parses its own command line."""
    parser.add_argument("--params", help="write the params.inc of a deck to this folder and stop")
    parser.add_argument("--deck", help="the deck whose params.inc --params writes (default: the first)")


def bench_arguments(args):
    """args without the --params and --deck options and their values."""
    args, kept = list(args), []
    while args:
        word = args.pop(0)
        if word in ("--params", "--deck"):
            if not args:
                raise SimulationError(f"{word} needs a value")
            args.pop(0)
        else:
            kept.append(word)
    return kept


def run_deck(deck, folder, values, name=None, fragments=None, minutes=30):
    """Run benches/DECK.sp in folder with its params.inc; return (measures, cpu_seconds).

    With --params DIR on the bench's command line, the bench runs up to its first run of the deck
    named by --deck (default: its first deck), writes that run's params.inc and fragments to DIR
    instead and stops.
    """
    hand, wanted = option("params"), option("deck")
    if wanted and not hand:
        raise SimulationError("--deck needs --params")
    if hand and wanted not in (None, deck):
        deck_path(wanted)
    if hand and wanted in (None, deck):
        hand = Path(hand).resolve()
        hand.mkdir(parents=True, exist_ok=True)
        write_spiceinit(hand)
        write_params(hand, deck, values, fragments)
        print(f"cd {hand} && ngspice {deck_path(deck)}")
        raise SystemExit(0)
    write_params(folder, deck, values, fragments)
    return execute(deck_path(deck), folder, name or deck, minutes)


def run(deck, folder, name="deck", minutes=30):
    """Run a deck in folder; return (measures, cpu_seconds). Fails on any error or an unfinished analysis."""
    folder = Path(folder)
    path = folder / f"{name}.sp"
    path.write_text(deck if deck.endswith("\n") else deck + "\n")
    return execute(Path(path.name), folder, name, minutes)


CACHE = ROOT / "build" / "deck_cache"


def cached():
    """Cache the ngspice runs of this context in build/deck_cache (deck_cache.enabled)."""
    return deck_cache.enabled(CACHE)


def execute(path, folder, name, minutes):
    """ngspice on path with folder as its working directory, logged to folder/NAME.log; inside
    cached(), a run of the same deck by this or another process of the tree is taken instead."""
    folder = Path(folder)
    deck = path if Path(path).is_absolute() else folder / path
    try:
        return deck_cache.run(deck, folder, name, minutes, lambda: simulate(path, folder, name, minutes))
    except deck_cache.CacheError as error:
        raise SimulationError(str(error)) from None


def simulate(path, folder, name, minutes):
    log = folder / f"{name}.log"
    # ngspice takes its .spiceinit from the deck's folder first and then from SPICE_USERINIT_DIR,
    # which signoff sets to its own, so a deck under benches/ is pointed at the run folder's
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder.resolve()))
    started = os.times()
    try:
        result = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, env=environment,
                                text=True, timeout=minutes * 60, stdin=subprocess.DEVNULL)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{name}: time-out after {minutes} minutes") from None
    ended = os.times()
    cpu = (ended.children_user - started.children_user) + (ended.children_system - started.children_system)
    if os.environ.get("HABQDLL_TRACE"):
        print(f"ngspice {folder.name}/{name}: {cpu:.1f} s", file=sys.stderr)
    text = result.stdout + result.stderr
    log.write_text(text)
    check(text, name, result.returncode)
    measures = {}
    for line in text.splitlines():
        match = MEASURE.match(line)
        if match:
            try:
                measures[match.group(1).lower()] = float(match.group(2))
            except ValueError:
                pass
    return measures, cpu


FATAL = re.compile(r"(?im)^\s*(?:\S+:\s*)?(?:error|fatal)\b.*$|"
                   r"^.*\b(?:timestep too small|source stepping failed|solution failed|op failed|could not be simulated|aborted|no such vector|"
                   r"unknown subckt|could not find|simulation interrupted|unable to open input file|"
                   r"mismatched XSPICE/co-simulator)\b.*$")


OPERATING_POINT = re.compile(r"(?i)\b(?:op failed|operating point could not be simulated|source stepping failed)\b")


def operating_point_failed(error):
    """Whether a failed run stopped in its operating point rather than in the transient that follows."""
    return bool(OPERATING_POINT.search(str(error)))


def check(text, name, returncode):
    """An ngspice run that aborts may still exit 0: look for the error and the end of the analysis."""
    if returncode != 0:
        raise SimulationError(f"{name}: ngspice exit {returncode}\n{text[-2000:]}")
    bad = [m.group(0) for m in FATAL.finditer(text)]
    if bad:
        raise SimulationError(f"{name}: {bad[0].strip()}")
    if "habqdll_done" not in text:
        raise SimulationError(f"{name}: analysis did not reach its end marker (echo habqdll_done)")


def descendants(pid):
    """Every process below pid, read from /proc."""
    found = []
    for task in Path(f"/proc/{pid}/task").glob("*"):
        try:
            children = (task / "children").read_text().split()
        except OSError:
            continue
        for child in map(int, children):
            found += [child] + descendants(child)
    return found


class Beside:
    """A Python script in a process of its own, so that its simulations run beside the bench's.

    The script runs from the project's root with the bench's environment, its output goes to log and
    its result to the file output. The process and its ngspice runs are waited for only in result(),
    so a CPU figure that the bench takes meanwhile never holds them; the bench's cpu_total_s does.
    """

    def __init__(self, code, args, log, output, minutes):
        self.log = Path(log)
        self.output = Path(output)
        self.output.unlink(missing_ok=True)
        self.minutes = minutes
        with open(self.log, "w") as stream:
            self.process = subprocess.Popen([sys.executable, "-c", code, *map(str, args)], cwd=ROOT,
                                            stdin=subprocess.DEVNULL, stdout=stream, stderr=subprocess.STDOUT)

    def stop(self):
        # the script's ngspice runs would go on without it, so they are killed with it; the script is
        # held first so that it starts no run between the listing and the kill
        if self.process.poll() is None:
            pid = self.process.pid
            try:
                os.kill(pid, signal.SIGSTOP)
            except ProcessLookupError:
                pass
            for child in [pid] + descendants(pid):
                try:
                    os.kill(child, signal.SIGKILL)
                except ProcessLookupError:
                    pass
        self.process.wait()

    def result(self, read):
        """read(output) once the script has ended, with its output printed to stderr. A script that
        times out or exits with an error, or an output that read refuses (OSError, ValueError or
        EOFError), raises SimulationError."""
        try:
            code = self.process.wait(timeout=self.minutes * 60)
        except subprocess.TimeoutExpired:
            self.stop()
            raise SimulationError(f"the process did not finish within {self.minutes} minutes") from None
        text = self.log.read_text(errors="replace").strip()
        if text:
            print(text, file=sys.stderr)
        if code != 0:
            raise SimulationError(f"the process exited with {code}: {text[-400:]}")
        try:
            return read(self.output)
        except (OSError, ValueError, EOFError) as error:
            raise SimulationError(f"the process left no result: {error}") from None
