#!/usr/bin/env python3
"""CPU time of the bench runs of a signoff run: each run, the sum, and the largest bench at one corner."""

import re
import sys
from collections import defaultdict
from pathlib import Path

FIGURE = re.compile(r"^(\w*cpu\w*)\s*=\s*([-+0-9.eE]+)\s*$", re.M)
TOTAL = "cpu_total_s"
BENCH_LIMIT_MIN = 25.0
SUM_LIMIT_MIN = 180.0


def collect(folder):
    rows = []
    for log in sorted(Path(folder).rglob("command.log")):
        found = FIGURE.findall(log.read_text(errors="replace"))
        rows.append((log.parent.relative_to(folder), found))
    return rows


def bench_corner(run):
    """(bench, corner) of a run folder such as spec/band/tt_temp_-40 or loop/tt: the corner is the
    last folder, the bench the path above it."""
    parts = run.parts
    if len(parts) < 2:
        return parts[0], "-"
    return "/".join(parts[:-1]), parts[-1].split("_")[0]


def fault_stand_in(run, totals):
    """CPU of the unplanted run that a fault run repeats (faults/NAME/run/spec/BENCH/CORNER), or None."""
    parts = run.parts
    if len(parts) < 4 or parts[0] != "faults" or parts[2] != "run":
        return None
    return totals.get(type(run)(*parts[3:]))


def total_of(found):
    values = [float(value) for name, value in found if name == TOTAL]
    if len(values) != 1:
        return None
    return values[0]


# a run_cost row in the pending list keeps a cost over the limits from failing the report
def waived(pending):
    if pending is None:
        return False
    path = Path(pending)
    if not path.is_file():
        raise FileNotFoundError(f"no pending list {path}")
    return any(line.split()[:1] == ["run_cost"] for line in path.read_text().splitlines())


def options(argv):
    """Positional arguments and the values of --jobs and --wall-s; a garbled value raises ValueError."""
    positional, values = [], {}
    words = list(argv[1:])
    while words:
        word = words.pop(0)
        if word in ("--jobs", "--wall-s"):
            if not words:
                raise ValueError(f"{word} needs a value")
            value = float(words.pop(0))
            if not value > 0 or (word == "--jobs" and value != int(value)):
                raise ValueError(f"{word} {value:g} is not a positive {'count' if word == '--jobs' else 'time'}")
            values[word] = value
        else:
            positional.append(word)
    return positional, values


def main(argv):
    try:
        positional, values = options(argv)
    except ValueError as error:
        print(f"cpu_report.py: {error}", file=sys.stderr)
        return 2
    if len(positional) not in (1, 2):
        print("usage: cpu_report.py SIGNOFF_OUT_FOLDER [PENDING_LIST] [--jobs N] [--wall-s SECONDS]", file=sys.stderr)
        return 2
    argv = [argv[0]] + positional
    folder = Path(argv[1])
    if not folder.is_dir():
        print(f"no folder {folder}", file=sys.stderr)
        return 1
    try:
        listed = waived(argv[2] if len(argv) == 3 else None)
    except FileNotFoundError as error:
        print(error, file=sys.stderr)
        return 1
    rows = collect(folder)
    if not rows:
        print(f"no bench logs under {folder}", file=sys.stderr)
        return 1

    status = 0
    per_bench = defaultdict(float)
    totals = {run: total_of(found) for run, found in rows}
    for run, found in rows:
        total = totals[run]
        if found:
            print(f"cpu {run}: " + ", ".join(f"{name} = {value}" for name, value in found))
        if total is None:
            stand_in = fault_stand_in(run, totals)
            if stand_in is None:
                print(f"cpu {run}: no single {TOTAL} figure, the bench stopped before it printed one "
                      f"(see its command.log)")
                status = 1
                continue
            # the fault check stops a planted run once the fault is caught; the unplanted run of the same
            # bench and corner bounds what it would have cost
            print(f"cpu {run}: stopped before it printed {TOTAL}, counted as the unplanted run's {stand_in:.1f} s")
            total = stand_in
        per_bench[bench_corner(run)] += total

    total_min = sum(per_bench.values()) / 60
    (bench, corner), largest = max(per_bench.items(), key=lambda item: item[1]) if per_bench else (("-", "-"), 0.0)
    over = total_min > SUM_LIMIT_MIN or largest / 60 > BENCH_LIMIT_MIN
    print(f"cpu sum = {total_min:.1f} min over {len(per_bench)} bench runs (limit {SUM_LIMIT_MIN:g}), "
          f"largest {bench} at {corner} = {largest / 60:.1f} min (limit {BENCH_LIMIT_MIN:g})"
          + (", over the limit" if over else ""))
    if "--jobs" in values:
        # a bench's CPU time grows with the load beside it, so the sum holds only for this job count
        print(f"sign-off jobs at a time = {int(values['--jobs'])}, the load at which the cpu sum was measured")
    if "--wall-s" in values:
        print(f"wall time of the sign-off run = {values['--wall-s'] / 60:.1f} min")
    if over and not listed:
        status = 1
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv))
