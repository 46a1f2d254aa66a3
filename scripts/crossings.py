#!/usr/bin/env python3
"""Each block's shortest bench at the four crossing points, against every row that limits its figures."""

import argparse
import math
import os
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
OUTPUT = ROOT / "build" / "crossings"
CONFIG = ROOT / "signoff" / "habqdll.toml"

# devices, temperature, supply and passive factors
CROSSINGS = {
    "ss_cold": dict(corner="ss", temp=-40, vdd=0.665, rfac=1.2, cfac=1.2),
    "ff_hot_low_vdd": dict(corner="ff", temp=105, vdd=0.665, rfac=0.8, cfac=0.8),
    "ss_rc_low": dict(corner="ss", temp=105, vdd=0.665, rfac=0.8, cfac=0.8),
    "ff_rc_high": dict(corner="ff", temp=-40, vdd=0.735, rfac=1.2, cfac=1.2),
}

# The shortest bench of each block, by the CPU of the clean-clone CI run and of standalone runs at tt.
# band is no block's shortest bench, but it is the only bench of the locked range rows.
BENCHES = {
    "obuf": ["obuf", "lvlup"],
    "flsamp": ["flsamp"],
    "duty": ["dsel", "mixer", "lpf", "sacomp"],
    "rdac": ["rdac", "ldo"],
    "coldstart": ["rx", "dstage", "div16"],
    "pi": ["pislice"],
    "band": [],
}

FIGURE = re.compile(r"^([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
CPU = re.compile(r"(^|_)cpu(_|$)")
ERROR = re.compile(r"(?i)\b(failed|fails|error|exception|timestep too small|aborted|time-out|ngspice exit)\b")


class TableError(ValueError):
    pass


def parse_figures(text):
    """Figures of a bench's standard output, `name = number` a line. Any other non-empty line, a
    repeated name or a number that is not finite raises TableError."""
    figures = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        match = FIGURE.match(line.strip())
        if not match:
            raise TableError(f"line {number} is not a figure: {line.strip()[:80]!r}")
        name, text_value = match.groups()
        try:
            value = float(text_value)
        except ValueError:
            raise TableError(f"line {number}: {name} is not a number: {text_value!r}") from None
        if not math.isfinite(value):
            raise TableError(f"line {number}: {name} is not finite")
        if name in figures:
            raise TableError(f"line {number}: {name} is printed twice")
        figures[name] = value
    return figures


def load_limits(paths):
    """Limit rows by bench.figure from sign-off configurations (the locked file and the project's):
    a list of dicts with name, figure, min, max, stretch, corners and at."""
    rows = {}
    for path in paths:
        with open(path, "rb") as stream:
            data = tomllib.load(stream)
        for spec in data.get("spec", []):
            if "figure" not in spec or "name" not in spec:
                raise TableError(f"{path.name}: a spec row without name or figure")
            if "min" not in spec and "max" not in spec:
                continue
            for side in ("min", "max"):
                if side in spec and (isinstance(spec[side], bool) or not isinstance(spec[side], (int, float))):
                    raise TableError(f"{path.name}: {spec['name']} has a {side} that is not a number")
            row = dict(name=spec["name"], figure=spec["figure"], min=spec.get("min"), max=spec.get("max"),
                       stretch=bool(spec.get("stretch", False)), corners=spec.get("corners"), at=spec.get("at"))
            rows.setdefault(spec["figure"], []).append(row)
    return rows


def configuration_limits(config=CONFIG):
    with open(config, "rb") as stream:
        data = tomllib.load(stream)
    paths = [config]
    if "include" in data:
        paths.insert(0, ROOT / data["include"])
    return load_limits(paths)


def margin(row, value):
    """Distance of value inside the row's limits (the smaller one if it has both): negative outside."""
    sides = []
    if row.get("min") is not None:
        sides.append(value - row["min"])
    if row.get("max") is not None:
        sides.append(row["max"] - value)
    if not sides:
        raise TableError(f"{row['name']} has no limit")
    return min(sides)


def limit_text(row):
    parts = []
    if row.get("min") is not None:
        parts.append(f">= {row['min']:g}")
    if row.get("max") is not None:
        parts.append(f"<= {row['max']:g}")
    return " and ".join(parts)


def restriction(row):
    """How sign-off restricts the row, or an empty string."""
    notes = []
    if row.get("stretch"):
        notes.append("stretch goal")
    if row.get("corners"):
        notes.append("sign-off at " + ", ".join(row["corners"]) + " only")
    if row.get("at"):
        notes.append("sign-off at " + "; ".join(f"{key} {', '.join(map(str, values))}"
                                                for key, values in row["at"].items()))
    return ", ".join(notes)


def first_error(stderr, returncode):
    """The first line of a bench's error: a traceback's last line, else the first line that names a
    failure or an error (with ngspice's first Error line beside it when that is another line), else the
    last line, else the exit status."""
    lines = [line.strip() for line in stderr.splitlines() if line.strip()]
    if any(line.startswith("Traceback") for line in lines):
        return lines[-1]
    named = [line for line in lines if ERROR.search(line) and not line.startswith(("Warning:", "Note:"))]
    if named:
        simulator = [line for line in lines if line.startswith("Error:")]
        if simulator and simulator[0] != named[0]:
            return f"{named[0]} ({simulator[0]})"
        return named[0]
    if lines:
        return lines[-1]
    return f"exit status {returncode}, no error output"


def bench_rows(crossing, bench, blocks, returncode, stdout, stderr, limits):
    """Table rows of one bench run: every figure that a row limits, met or missed, every other figure
    it prints, and a failure row for a crash, a garbled output or a limited figure it did not print."""
    base = dict(blocks=", ".join(blocks) or "-", bench=bench, crossing=crossing)
    try:
        figures = parse_figures(stdout)
    except TableError as error:
        return [dict(base, figure="-", value=None, limit="", margin=None, result="failed to run",
                     note=f"garbled output, {error}")]
    shown = {name: value for name, value in figures.items() if not CPU.search(name)}
    if returncode != 0 and not shown:
        return [dict(base, figure="-", value=None, limit="", margin=None, result="failed to run",
                     note=first_error(stderr, returncode))]

    rows = []
    for name, value in shown.items():
        limited = limits.get(f"{bench}.{name}", [])
        if not limited:
            rows.append(dict(base, figure=name, value=value, limit="", margin=None, result="no limit", note=""))
        for row in limited:
            distance = margin(row, value)
            result = "met" if distance >= 0 else ("missed (stretch)" if row["stretch"] else "missed")
            rows.append(dict(base, figure=name, value=value, limit=limit_text(row), margin=distance,
                             result=result, note=", ".join(filter(None, [row["name"], restriction(row)]))))
    for key, limited in sorted(limits.items()):
        owner, name = key.split(".", 1)
        if owner == bench and name not in shown:
            rows.append(dict(base, figure=name, value=None, limit=limit_text(limited[0]), margin=None,
                             result="failed to run", note=f"{limited[0]['name']}: figure not printed"))
    if returncode != 0:
        rows.append(dict(base, figure="-", value=None, limit="", margin=None, result="failed to run",
                         note=f"exit status {returncode}: {first_error(stderr, returncode)}"))
    return rows


def cpu_sum(outputs):
    """Sum of the cpu_total_s lines of the bench outputs that print one."""
    total = 0.0
    for text in outputs:
        found = re.findall(r"^cpu_total_s\s*=\s*([-+0-9.eE]+)\s*$", text, re.M)
        total += float(found[-1]) if found else 0.0
    return total


def failing(rows):
    return [row for row in rows if row["result"] in ("missed", "failed to run")]


def worst(rows):
    """The row of least margin for each (bench, figure, limit) among met and missed rows."""
    found = {}
    for row in rows:
        if row["margin"] is None:
            continue
        key = (row["bench"], row["figure"], row["limit"])
        if key not in found or row["margin"] < found[key]["margin"]:
            found[key] = row
    return [found[key] for key in sorted(found)]


def number(value):
    return "" if value is None else f"{value:.4g}"


def table(rows):
    """An RST simple table, readable as plain text too."""
    columns = ["Block", "Bench", "Crossing", "Figure", "Value", "Limit", "Margin", "Result", "Note"]
    cells = [[row["blocks"], row["bench"], row["crossing"], row["figure"], number(row["value"]), row["limit"],
              number(row["margin"]), row["result"], row["note"]] for row in rows]
    widths = [max(len(line[k]) for line in [columns] + cells) for k in range(len(columns))]
    rule = "  ".join("=" * width for width in widths)

    def line(values):
        return "  ".join(value.ljust(width) for value, width in zip(values, widths)).rstrip()

    return "\n".join([rule, line(columns), rule] + [line(values) for values in cells] + [rule]) + "\n"


def environment(point):
    env = dict(os.environ)
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD",
                "SIGNOFF_TEMP"):
        env.pop(key, None)
    env.update(HABQDLL_CORNER=point["corner"], HABQDLL_TEMP=f"{point['temp']:g}",
               HABQDLL_VDD=f"{point['vdd']:g}", HABQDLL_RFAC=f"{point['rfac']:g}",
               HABQDLL_CFAC=f"{point['cfac']:g}")
    return env


def run_bench(crossing, bench, logs):
    point = CROSSINGS[crossing]
    result = subprocess.run([sys.executable, str(ROOT / "benches" / f"{bench}.py")], cwd=ROOT,
                            env=environment(point), capture_output=True, text=True, stdin=subprocess.DEVNULL)
    (logs / f"{crossing}_{bench}.out").write_text(result.stdout)
    (logs / f"{crossing}_{bench}.err").write_text(result.stderr)
    print(f"crossings: {bench} at {crossing} exit {result.returncode}", file=sys.stderr, flush=True)
    return result.returncode, result.stdout, result.stderr


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--bench", action="append", choices=list(BENCHES))
    parser.add_argument("--crossing", action="append", choices=list(CROSSINGS))
    args = parser.parse_args(argv)
    if args.jobs < 1:
        parser.error("--jobs must be at least 1")

    limits = configuration_limits()
    benches = args.bench or list(BENCHES)
    crossings = args.crossing or list(CROSSINGS)
    logs = OUTPUT / "logs"
    logs.mkdir(parents=True, exist_ok=True)
    runs = [(crossing, bench) for crossing in crossings for bench in benches]

    # longest first, so that the job slots stay full at the end
    order = sorted(runs, key=lambda run: run[1] != "band")
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        futures = {run: pool.submit(run_bench, *run, logs) for run in order}
    rows, outputs = [], []
    for crossing, bench in runs:
        try:
            returncode, stdout, stderr = futures[crossing, bench].result()
        except OSError as error:
            returncode, stdout, stderr = 1, "", f"error: {error}"
        rows += bench_rows(crossing, bench, BENCHES[bench], returncode, stdout, stderr, limits)
        outputs.append(stdout)

    text = table(rows)
    text += "\nLeast margin of each limited figure over the crossings:\n\n" + table(worst(rows))
    bad = failing(rows)
    text += f"\n{len(bad)} of {len(rows)} rows missed or failed to run.\n"
    text += f"CPU of the bench runs: {cpu_sum(outputs):.0f} s\n"
    (OUTPUT / "table.rst").write_text(text)
    print(text, end="")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
