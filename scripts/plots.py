#!/usr/bin/env python3
"""Plots for the documents: lock transient of a loop run and the band tuning curves of a band run.

plots.py lock RUN_FOLDER OUT.png   from the loop bench's waves.txt
plots.py band LOG OUT.png          from the band bench's stderr listing, its 2.5 GHz points
"""

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import loop  # noqa: E402


def lock_plot(folder, out):
    path = Path(folder) / "waves.txt"
    vdd = float(np.max(np.loadtxt(path, ndmin=2, usecols=4)))
    run = loop.trajectory(path, vdd)
    updates, codes, cycles, errors = run["updates"], run["codes"], run["cycles"], run["errors"]
    # the first cycles after the uic start are not part of the loop's response
    shown = cycles > loop.START - 5 * loop.PERIOD
    cycles, errors = cycles[shown], errors[shown]

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6, 4.5))
    top.step(updates * 1e9, codes, where="post")
    top.set_ylabel("DAC code")
    top.grid(True, alpha=0.3)
    bottom.plot(cycles * 1e9, errors * 1e12, ".", markersize=2)
    bottom.axhline(2, color="gray", linestyle="--", linewidth=0.8)
    bottom.axhline(-2, color="gray", linestyle="--", linewidth=0.8)
    bottom.set_ylabel("90-degree tap error (ps)")
    bottom.set_xlabel("time (ns)")
    bottom.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(out, dpi=90)


BAND_LINE = re.compile(r"band (\d) code\s+(\d+): VREG ([0-9.]+) V, L to P2 ([0-9.]+) ps at 2\.5 GHz")


def band_plot(log, out):
    points = {}
    for match in BAND_LINE.finditer(Path(log).read_text()):
        band, code, _, delay = match.groups()
        points.setdefault(int(band), []).append((int(code), float(delay)))
    if not points:
        raise SystemExit(f"no band points in {log}")
    figure, axis = plt.subplots(figsize=(6, 3.5))
    for band, values in sorted(points.items()):
        codes, delays = zip(*sorted(values))
        axis.plot(codes, delays, "o-", label=f"band {band}")
    for target in (62.5, 78.125, 100):
        axis.axhline(target, color="gray", linestyle=":", linewidth=0.8)
    axis.set_xlabel("DAC code")
    axis.set_ylabel("L to P2 delay (ps)")
    axis.legend(fontsize=8)
    axis.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(out, dpi=90)


def main(argv):
    if len(argv) != 4 or argv[1] not in ("lock", "band"):
        print(__doc__, file=sys.stderr)
        return 2
    (lock_plot if argv[1] == "lock" else band_plot)(argv[2], argv[3])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
