#!/usr/bin/env python3
"""Block diagram of the IP for the datasheet and the README."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.patches import FancyBboxPatch, Patch  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent

COLORS = {"vreg": "#cfe2f3", "vdd": "#e6e6e6", "both": "#fff2cc", "passive": "white"}

# name: (x, y, width, height, domain, control inputs from the logic)
BLOCKS = {
    "rdac": (2.3, 6.0, 1.4, 0.8, "vdd", "SB, FB, LDO_EN"),
    "ldo": (4.3, 6.0, 1.4, 0.8, "vdd", "LDO_EN"),
    "rx": (0.2, 4.4, 1.4, 0.9, "both", ""),
    "dline": (2.3, 4.4, 3.0, 0.9, "vreg", "BT, HT, DT"),
    "pi": (6.0, 4.4, 1.3, 0.9, "vreg", "PA, PB, W"),
    "obuf": (8.0, 4.4, 1.2, 0.9, "both", ""),
    "div16": (0.2, 2.6, 1.4, 0.8, "vdd", ""),
    "dsel": (2.3, 2.6, 1.1, 0.8, "vreg", "LS, RS, DM"),
    "mixer": (4.2, 2.6, 1.1, 0.8, "vreg", "TMODE"),
    "lpf": (5.7, 2.6, 0.7, 0.8, "passive", ""),
    "sacomp": (6.8, 2.6, 1.2, 0.8, "vdd", "T0..T6"),
    "flsamp": (8.3, 2.6, 1.2, 0.8, "both", ""),
    "logic": (0.2, 0.5, 9.3, 0.9, "vdd", ""),
}

LOGIC_TEXT = "logic on CKDIV (rtl/): sequencer, integrator, trims, registers, decoders"


def edge(name, side, share=0.5):
    x, y, width, height = BLOCKS[name][:4]
    return {"left": (x, y + height * share), "right": (x + width, y + height * share),
            "top": (x + width * share, y + height), "bottom": (x + width * share, y)}[side]


def arrow(axis, start, end, label="", offset=(0.0, 0.08), align="center"):
    axis.annotate("", xy=end, xytext=start, arrowprops={"arrowstyle": "-|>", "lw": 1.0, "color": "black"})
    if label:
        middle = ((start[0] + end[0]) / 2 + offset[0], (start[1] + end[1]) / 2 + offset[1])
        axis.text(*middle, label, fontsize=7, ha=align, va="bottom")


def draw(out):
    figure, axis = plt.subplots(figsize=(9.0, 5.0))
    axis.set_xlim(-0.6, 10.4)
    axis.set_ylim(0.2, 7.1)
    axis.axis("off")

    for name, (x, y, width, height, domain, controls) in BLOCKS.items():
        axis.add_patch(FancyBboxPatch((x, y), width, height, boxstyle="round,pad=0.02",
                                      facecolor=COLORS[domain], edgecolor="black", linewidth=1.0))
        title = LOGIC_TEXT if name == "logic" else name
        if controls:
            axis.text(x + width / 2, y + height * 0.62, title, fontsize=9, ha="center", va="center", weight="bold")
            axis.text(x + width / 2, y + height * 0.28, controls, fontsize=7, ha="center", va="center", style="italic")
        else:
            axis.text(x + width / 2, y + height / 2, title, fontsize=9, ha="center", va="center", weight="bold")

    # clock path
    arrow(axis, (-0.6, edge("rx", "left")[1]), edge("rx", "left"), "CKIN_P/N", (0.0, 0.05))
    arrow(axis, edge("rx", "right"), edge("dline", "left"), "CK, CKB")
    arrow(axis, edge("dline", "right"), edge("pi", "left"), "P0..P7")
    arrow(axis, edge("pi", "right"), edge("obuf", "left"), "PIOUT")
    arrow(axis, edge("obuf", "right"), (10.4, edge("obuf", "right")[1]), "CKOUT", (0.0, 0.05))

    # supply of the line
    arrow(axis, edge("rdac", "right"), edge("ldo", "left"), "VREF")
    arrow(axis, edge("ldo", "bottom"), (edge("ldo", "bottom")[0], 5.3), "VREG", (0.08, -0.12), "left")

    # detector and sampler
    arrow(axis, edge("dline", "bottom", 0.2), edge("dsel", "top"), "L, P2, P4", (0.08, -0.05), "left")
    arrow(axis, edge("dsel", "right"), edge("mixer", "left"), "LO, RF", (0.0, 0.05))
    arrow(axis, edge("mixer", "right"), edge("lpf", "left"))
    arrow(axis, edge("lpf", "right"), edge("sacomp", "left"))
    arrow(axis, edge("dline", "bottom", 0.9), edge("flsamp", "top", 0.3), "L, P1, P3", (0.3, 0.0))
    arrow(axis, edge("rx", "bottom"), edge("div16", "top"), "CKD", (0.08, -0.05), "left")

    # into the logic
    arrow(axis, edge("div16", "bottom"), (edge("div16", "bottom")[0], 1.4), "CKDIV", (0.08, -0.05), "left")
    arrow(axis, edge("sacomp", "bottom"), (edge("sacomp", "bottom")[0], 1.4), "CMP", (0.08, -0.05), "left")
    arrow(axis, edge("flsamp", "bottom"), (edge("flsamp", "bottom")[0], 1.4), "S45, S135", (0.08, -0.05), "left")

    legend = [Patch(facecolor=COLORS[key], edgecolor="black", label=label) for key, label in
              (("vreg", "VREG domain"), ("vdd", "VDD domain"), ("both", "VDD and VREG"), ("passive", "passive"))]
    axis.legend(handles=legend, loc="upper right", fontsize=7, frameon=False)
    axis.text(-0.6, 7.0, "control inputs from the logic in italics", fontsize=7, style="italic", va="top")

    figure.tight_layout()
    figure.savefig(out, dpi=80, metadata={"Software": "scripts/block_diagram.py"})
    plt.close(figure)


def main(argv):
    out = Path(argv[1]) if len(argv) > 1 else ROOT / "doc" / "block_diagram.png"
    draw(out)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
