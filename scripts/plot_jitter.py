#!/usr/bin/env python3
"""Bar plot of the random-jitter estimate by source against its budget."""

import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from habqdll.jitter import BUDGET_PS as BUDGET  # noqa: E402

LABELS = {"receiver": "receiver", "line": "line", "interpolator": "interpolator", "vreg": "VREG",
          "buffer": "buffer", "total": "total (rss)"}

FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+)\s*$")


def read_figures(path):
    figures = {}
    for line in Path(path).read_text().splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def jitter_plot(figures, out, corner, command):
    names = list(BUDGET)
    keys = [f"{name}_ps" if name != "total" else "rj_ps" for name in names]
    missing = [key for key in keys if key not in figures]
    if missing:
        raise SystemExit(f"figures lack {', '.join(missing)}")
    values = [figures[key] for key in keys]
    budgets = [BUDGET[name] for name in names]

    x = np.arange(len(names))
    figure, axis = plt.subplots(figsize=(6.4, 3.6))
    axis.bar(x - 0.2, values, 0.4, label="estimate")
    axis.bar(x + 0.2, budgets, 0.4, color="lightgray", edgecolor="gray", label="budget")
    for position, value in zip(x, values):
        axis.text(position - 0.2, value, f"{value:.3f}", ha="center", va="bottom", fontsize=7)
    axis.set_xticks(x, [LABELS[name] for name in names], fontsize=8)
    axis.set_ylabel("added random jitter (ps rms)")
    axis.set_title(f"Random jitter by source at {corner}, 1 MHz to 1.6 GHz: estimate from .noise and\n"
                   f"charge-kick sensitivities (transistors), run: {command}", fontsize=8)
    axis.legend(fontsize=8)
    axis.grid(True, axis="y", alpha=0.3)
    figure.tight_layout()
    figure.savefig(out, dpi=90)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--figures")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", default=str(ROOT / "doc" / "jitter_sources_tt.png"))
    args = parser.parse_args()
    command = f"HABQDLL_CORNER={args.corner} python3 benches/noise.py"
    if args.figures:
        figures = read_figures(args.figures)
    else:
        import os
        os.environ["HABQDLL_CORNER"] = args.corner
        import noise
        from habqdll import ngspice
        figures = noise.rj_estimate(ngspice.workdir(f"noise_{args.corner}"))
    jitter_plot(figures, args.out, args.corner, command)


if __name__ == "__main__":
    main()
