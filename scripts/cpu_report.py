#!/usr/bin/env python3
"""Print the CPU seconds that every bench run reported, from a signoff run's folder."""

import re
import sys
from pathlib import Path

FIGURE = re.compile(r"^(\w*cpu\w*)\s*=\s*([-+0-9.eE]+)\s*$", re.M)


def collect(folder):
    rows = []
    for log in sorted(Path(folder).rglob("command.log")):
        found = FIGURE.findall(log.read_text(errors="replace"))
        rows.append((log.parent.relative_to(folder), found))
    return rows


def main(argv):
    if len(argv) != 2:
        print("usage: cpu_report.py SIGNOFF_OUT_FOLDER", file=sys.stderr)
        return 2
    folder = Path(argv[1])
    if not folder.is_dir():
        print(f"no folder {folder}", file=sys.stderr)
        return 1
    rows = collect(folder)
    if not rows:
        print(f"no bench logs under {folder}", file=sys.stderr)
        return 1
    reported = 0
    for run, found in rows:
        if found:
            print(f"cpu {run}: " + ", ".join(f"{name} = {value}" for name, value in found))
            reported += 1
        else:
            print(f"cpu {run}: no CPU figure, the bench stopped before it printed one (see its command.log)")
    return 0 if reported else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
