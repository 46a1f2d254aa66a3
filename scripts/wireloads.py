#!/usr/bin/env python3
"""Every transistor bench of the signoff configuration at its corners with twice the wire load on every
local net, and a table of each row's figure and margin beside a nominal signoff run's."""

import argparse
import csv
import json
import math
import os
import re
import signal
import subprocess
import sys
import time
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "habqdll.toml"
OUT = ROOT / "build" / "wireloads"
WIRE_FACTOR = 2.0

# about the CPU seconds at one corner in the clean-clone CI run of commit 0d9739b, to start the longest first;
# guard from the clean-clone CI run of commit e722b9b, and model with its whole-IP runs from its tt run
# (1407 s on a loaded machine, Design notes, Model detector from the whole IP)
ESTIMATE_S = {"loop": 2000, "guard": 1100, "model": 1000, "spacing": 570, "band": 260, "psrr": 210, "duty_mismatch": 200,
              "rx": 200, "coldstart": 125, "pi": 120, "comparator": 75, "duty": 37, "obuf": 3}

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(.*?)\s*$")
WORST_AT = re.compile(r"\) at ([a-z]+(?: temp=-?[0-9.]+)?)(?:;|$)")


class WireloadError(RuntimeError):
    pass


# configuration

def load_config(path=CONFIG):
    """The configuration with its included files merged: corners, benches and spec rows."""
    path = Path(path)
    data = tomllib.loads(path.read_text())
    merged = {"corner": [], "bench": [], "spec": []}
    includes = data.get("include", [])
    for name in [includes] if isinstance(includes, str) else includes:
        included = load_config(ROOT / name if not Path(name).is_absolute() else name)
        for key in merged:
            merged[key] += included[key]
    for key in merged:
        merged[key] += data.get(key, [])
    return merged


def row_places(row, corners):
    """(corner, temp, where) for every place a row is judged; temp None means the corner's own."""
    names = row.get("corners", [corner["name"] for corner in corners])
    temps = row.get("at", {}).get("temp")
    places = []
    for name in names:
        for temp in temps or [None]:
            where = name if temp is None else f"{name} temp={temp:g}"
            places.append((name, temp, where))
    return places


def transistor_benches(config):
    return [bench for bench in config["bench"] if bench.get("cell") and "no_corners" not in bench]


def plan(config):
    """Bench runs, longest first: each transistor bench at every corner and temperature its rows need."""
    runs = {}
    for bench in transistor_benches(config):
        name = bench["name"]
        for row in config["spec"]:
            if row["figure"].split(".")[0] != name:
                continue
            for corner, temp, _ in row_places(row, config["corner"]):
                key = f"{name}_{corner}" + ("" if temp is None else f"_t{temp:g}")
                runs[key] = dict(key=key, bench=name, command=bench["command"], corner=corner, temp=temp)
    order = sorted(runs.values(), key=lambda run: (-ESTIMATE_S.get(run["bench"], math.inf), run["key"]))
    return order


def table_rows(config):
    """Row, place, run and figure name for every spec row of a transistor bench, in the configuration's
    order."""
    names = {bench["name"] for bench in transistor_benches(config)}
    items = []
    for row in config["spec"]:
        bench, _, figure = row["figure"].partition(".")
        if bench not in names:
            continue
        for corner, temp, where in row_places(row, config["corner"]):
            key = f"{bench}_{corner}" + ("" if temp is None else f"_t{temp:g}")
            items.append(dict(row=row, where=where, run=key, figure=figure))
    return items


# bench output

def parse_figures(text):
    """Figures printed as 'name = number'. A line of that form whose value is no finite number, or a
    name printed twice with two values, raises WireloadError."""
    figures = {}
    for number, line in enumerate(text.splitlines(), 1):
        match = FIGURE.match(line)
        if not match:
            continue
        name, value = match.groups()
        try:
            parsed = float(value)
        except ValueError:
            raise WireloadError(f"line {number} is garbled: {line.strip()!r}") from None
        if not math.isfinite(parsed):
            raise WireloadError(f"line {number} is garbled: {line.strip()!r}")
        if name in figures and figures[name] != parsed:
            raise WireloadError(f"{name} is printed twice, {figures[name]:g} and {parsed:g}")
        figures[name] = parsed
    return figures


def read_run(folder, key):
    """Figures of a finished run and its failure (None when it ran cleanly)."""
    folder = Path(folder)
    status = folder / f"{key}.rc"
    log = folder / f"{key}.log"
    if not status.is_file() or not log.is_file():
        return {}, "did not run"
    text = status.read_text().strip()
    try:
        code = int(text)
    except ValueError:
        return {}, f"exit status {text!r} unreadable"
    try:
        figures = parse_figures(log.read_text(errors="replace"))
    except WireloadError as error:
        return {}, str(error)
    if code != 0:
        return figures, f"bench exited with {code}"
    return figures, None


# nominal run

def load_nominal(report, values=None):
    """Nominal figures by (row, where) from a signoff report.json, and each row's worst place.

    A row whose figure is one number is the worst over its places; the per-place values then come
    from the signoff values.csv of the same run. That file's worst must equal the report's figure.
    """
    data = json.loads(Path(report).read_text())
    if not isinstance(data.get("figures"), dict):
        raise WireloadError(f"{report} has no figures")
    worst_at = {}
    checks = data.get("checks", {}).get("spec", {}).get("items", [])
    for item in checks:
        found = WORST_AT.search(item.get("text", ""))
        if found:
            worst_at[item["name"]] = found.group(1)
    places = {}
    if values is not None:
        with open(values, newline="") as stream:
            for record in csv.DictReader(stream):
                if record.get("row") is None or record.get("where") is None:
                    raise WireloadError(f"{values} has no row and where columns")
                key = (record["row"], record["where"])
                value = float(record["value"])
                if key in places and places[key] != value:
                    raise WireloadError(f"{values} gives {key[0]} at {key[1]} twice, {places[key]:g} and {value:g}")
                places[key] = value
    nominal = {}
    for name, figure in data["figures"].items():
        if not name.startswith("spec."):
            continue
        row = name[len("spec."):]
        if isinstance(figure, dict):
            nominal[row] = {where: float(value) for where, value in figure.items()}
        else:
            nominal[row] = {"worst": float(figure)}
            nominal[row].update({where: value for (name_, where), value in places.items() if name_ == row})
    return nominal, worst_at


def nominal_at(nominal, worst_at, row, where):
    """The nominal figure of a row at one place: raises WireloadError when the report lacks it."""
    name = row["name"]
    if name not in nominal:
        raise WireloadError("not in the nominal report")
    figures = nominal[name]
    if where in figures:
        value = figures[where]
        if "worst" in figures and kind(row):
            spread = [v for w, v in figures.items() if w != "worst"]
            worst = max(spread) if kind(row) == "max" else min(spread)
            if not math.isclose(worst, figures["worst"], rel_tol=1e-9, abs_tol=1e-12):
                raise WireloadError(f"nominal values' worst {worst:g} is not the report's {figures['worst']:g}")
        return value
    if "worst" in figures and worst_at.get(name) == where:
        return figures["worst"]
    raise WireloadError(f"the nominal report has no figure at {where}")


# margins

def kind(row):
    if "max" in row:
        return "max"
    if "min" in row:
        return "min"
    return None


def margin(row, value):
    """Distance to the limit, positive on the passing side; None for a row without a limit."""
    if kind(row) == "max":
        return row["max"] - value
    if kind(row) == "min":
        return value - row["min"]
    return None


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if kind(row) is None:
        return "none"
    word = "at most" if kind(row) == "max" else "at least"
    return f"{word} {row[kind(row)]:g}{unit}"


def number(value):
    if value is None:
        return "--"
    return f"{value:.4g}"


def compare(items, runs, nominal, worst_at):
    """One line per row and place: doubled and nominal figure with margins, and what failed."""
    lines = []
    for item in items:
        row, where = item["row"], item["where"]
        figures, failure = runs.get(item["run"], ({}, "did not run"))
        doubled = figures.get(item["figure"])
        notes = []
        if failure:
            notes.append(failure)
        elif doubled is None:
            notes.append(f"{item['figure']} not printed")
        try:
            base = nominal_at(nominal, worst_at, row, where)
        except WireloadError as error:
            base = None
            nominal_failure = str(error)
        else:
            nominal_failure = None
        if nominal_failure:
            notes.append(f"nominal: {nominal_failure}")
        doubled_margin = None if doubled is None else margin(row, doubled)
        base_margin = None if base is None else margin(row, base)
        failed = bool(notes)
        if not failed and doubled_margin is not None and doubled_margin < 0:
            if base_margin is not None and base_margin >= 0:
                notes.append("fails with doubled loads only")
            else:
                notes.append("fails at both")
        elif not failed and base_margin is not None and base_margin < 0:
            notes.append("fails at nominal only")
        if row.get("stretch"):
            notes.append("stretch")
        lines.append(dict(row=row["name"], where=where, limit=limit_text(row), doubled=doubled,
                          doubled_margin=doubled_margin, nominal=base, nominal_margin=base_margin,
                          note=", ".join(notes), failed=failed))
    return lines


def render(lines, doubled_run, nominal_run):
    """The table as reStructuredText."""
    header = ["Row", "Corner", "Limit", "Doubled", "Margin", "Nominal", "Margin", "Note"]
    cells = [[line["row"], line["where"], line["limit"], number(line["doubled"]), number(line["doubled_margin"]),
              number(line["nominal"]), number(line["nominal_margin"]), line["note"] or "--"] for line in lines]
    widths = [max(len(text) for text in column) for column in zip(header, *cells)]
    rule = "  ".join("=" * width for width in widths)
    out = [f"Doubled: {doubled_run}.", f"Nominal: {nominal_run}.", "", rule,
           "  ".join(text.ljust(width) for text, width in zip(header, widths)).rstrip(), rule]
    out += ["  ".join(text.ljust(width) for text, width in zip(cell, widths)).rstrip() for cell in cells]
    out.append(rule)
    return "\n".join(out) + "\n"


# running

def environment(run, corners):
    env = {key: value for key, value in os.environ.items()
           if not key.startswith("SIGNOFF_") and not key.startswith("HABQDLL_")}
    corner = next(item for item in corners if item["name"] == run["corner"])
    env["HABQDLL_CORNER"] = run["corner"]
    env["HABQDLL_CWIRE"] = f"{WIRE_FACTOR * corner['params']['cwire']:g}"
    if run["temp"] is not None:
        env["HABQDLL_TEMP"] = f"{run['temp']:g}"
    return env


def process_table():
    """(parent, state, program, start tick) of every process, by pid."""
    table = {}
    for entry in Path("/proc").iterdir():
        if not entry.name.isdigit():
            continue
        try:
            head, tail = (entry / "stat").read_text().rsplit(")", 1)
        except OSError:
            continue
        fields = tail.split()
        table[int(entry.name)] = (int(fields[1]), fields[0], head.split("(", 1)[1], int(fields[19]))
    return table


def simulations(pid, table):
    """(start tick, pid) of every live ngspice run below pid."""
    below, found = {pid}, []
    changed = True
    while changed:
        changed = False
        for child, (parent, state, program, start) in table.items():
            if parent in below and child not in below:
                below.add(child)
                changed = True
                if program == "ngspice" and state != "Z":
                    found.append((start, child))
    return found


class Adopted:
    """A run started by an earlier process of this script, which is stopped so that the run's exit
    status waits in the process table until it is read here."""

    def __init__(self, pid):
        self.pid = pid

    def poll(self):
        try:
            fields = Path(f"/proc/{self.pid}/stat").read_text().rsplit(")", 1)[1].split()
        except OSError:
            raise WireloadError(f"process {self.pid} is gone and its exit status with it") from None
        if fields[0] != "Z":
            return None
        status = int(fields[-1])
        return os.WEXITSTATUS(status) if os.WIFEXITED(status) else -os.WTERMSIG(status)


def run_all(runs, corners, folder, jobs, keep, elsewhere=(), adopted=None):
    """Run the benches in order with at most jobs processes on a core at a time. Some benches start a
    second process of their own (the loop's detector seeds, the model's jitter estimate), so while
    the count is over, the ngspice runs started last are stopped (SIGSTOP), and they are continued,
    oldest first, once there is room. A bench between two ngspice runs counts as one process. Runs
    named in elsewhere are made by another process, which writes their status file; each holds one
    core until then."""
    folder.mkdir(parents=True, exist_ok=True)

    def ended_cleanly(key):
        status = folder / f"{key}.rc"
        return status.is_file() and status.read_text().strip() == "0"

    adopted = adopted or {}
    waiting = [run for run in runs if run["key"] not in elsewhere and run["key"] not in adopted
               and not (keep and ended_cleanly(run["key"]))]
    outside = set(elsewhere)
    active = {key: dict(process=Adopted(pid), streams=()) for key, pid in adopted.items()}
    stopped = set()
    table = process_table()
    for job in active.values():
        for _, pid in simulations(job["process"].pid, table):
            os.kill(pid, signal.SIGSTOP)
            stopped.add(pid)
        os.killpg(job["process"].pid, signal.SIGCONT)
        for pid in stopped:
            os.kill(pid, signal.SIGSTOP)

    while waiting or active or outside:
        outside = {key for key in outside if not (folder / f"{key}.rc").is_file()}
        table = process_table()
        live = {key: simulations(job["process"].pid, table) for key, job in active.items()}
        stopped &= {pid for found in live.values() for _, pid in found}
        used = len(outside)
        for found in live.values():
            running = [pid for _, pid in found if pid not in stopped]
            used += len(running) if found else 1

        # stop the newest simulations while over, continue the oldest while there is room
        order = sorted(item for found in live.values() for item in found)
        for _, pid in reversed(order):
            if used <= jobs:
                break
            if pid not in stopped:
                os.kill(pid, signal.SIGSTOP)
                stopped.add(pid)
                used -= 1
        for _, pid in order:
            if used >= jobs:
                break
            if pid in stopped:
                os.kill(pid, signal.SIGCONT)
                stopped.discard(pid)
                used += 1

        if waiting and used < jobs and not stopped:
            run = waiting.pop(0)
            (folder / f"{run['key']}.rc").unlink(missing_ok=True)
            stdout = open(folder / f"{run['key']}.log", "w")
            stderr = open(folder / f"{run['key']}.err", "w")
            process = subprocess.Popen(run["command"].split(), cwd=ROOT, env=environment(run, corners),
                                       stdin=subprocess.DEVNULL, stdout=stdout, stderr=stderr,
                                       start_new_session=True)
            active[run["key"]] = dict(process=process, streams=(stdout, stderr))
            print(f"wireloads: started {run['key']}", file=sys.stderr, flush=True)

        time.sleep(0.5)
        for key, job in list(active.items()):
            code = job["process"].poll()
            if code is None:
                continue
            for stream in job["streams"]:
                stream.close()
            (folder / f"{key}.rc").write_text(f"{code}\n")
            del active[key]
            print(f"wireloads: {key} ended with {code}", file=sys.stderr, flush=True)


def commit_name():
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                              text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "a tree outside git"
    return f"commit {head}" + (" with uncommitted changes" if dirty else "")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--nominal", default=str(ROOT / "build/signoff/habqdll/report.json"),
                        help="signoff report.json of the nominal run")
    parser.add_argument("--nominal-values", help="values.csv of the same run (default: spec/values.csv beside "
                        "the report, when present)")
    parser.add_argument("--nominal-run", help="name of the nominal run in the table")
    parser.add_argument("--jobs", type=int, default=1)
    parser.add_argument("--keep", action="store_true", help="keep the logs of runs that ended with status 0")
    parser.add_argument("--elsewhere", action="append", default=[], metavar="RUN",
                        help="a run made by another process, which writes RUN.rc; the table waits for it")
    parser.add_argument("--adopt", action="append", default=[], metavar="RUN=PID",
                        help="a run started by an earlier process of this script, which is stopped")
    parser.add_argument("--table-only", action="store_true", help="write the table from the logs, run nothing")
    parser.add_argument("--out", default=str(OUT))
    args = parser.parse_args(argv)
    if args.jobs < 1:
        parser.error("--jobs must be at least 1")

    config = load_config()
    runs = plan(config)
    out = Path(args.out)
    logs = out / "logs"
    if not args.table_only:
        adopted = {key: int(pid) for key, pid in (item.split("=") for item in args.adopt)}
        run_all(runs, config["corner"], logs, args.jobs, args.keep, args.elsewhere, adopted)

    values = args.nominal_values
    if values is None and (Path(args.nominal).parent / "spec" / "values.csv").is_file():
        values = Path(args.nominal).parent / "spec" / "values.csv"
    try:
        nominal, worst_at = load_nominal(args.nominal, values)
    except (OSError, ValueError, KeyError, WireloadError) as error:
        print(f"wireloads: nominal report unreadable ({error})", file=sys.stderr)
        nominal, worst_at = {}, {}

    results = {run["key"]: read_run(logs, run["key"]) for run in runs}
    lines = compare(table_rows(config), results, nominal, worst_at)
    doubled_run = (f"make wireloads (scripts/wireloads.py) at {commit_name()}, transistor schematic, "
                   f"cwire {WIRE_FACTOR:g} times the corner's own")
    nominal_run = args.nominal_run or f"signoff report {args.nominal}"
    text = render(lines, doubled_run, nominal_run)
    out.mkdir(parents=True, exist_ok=True)
    (out / "table.rst").write_text(text)
    sys.stdout.write(text)

    failed = [line for line in lines if line["failed"]]
    broken = sorted(key for key, (_, failure) in results.items() if failure)
    for key in broken:
        print(f"wireloads: {key}: {results[key][1]}", file=sys.stderr)
    if failed or broken:
        print(f"wireloads: {len(failed)} of {len(lines)} rows without a figure to compare", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
