"""Per-instance threshold mismatch on hand-written subcircuits."""

import math
import re

import numpy as np

from habqdll import netlist

# threshold sigma of a two-fin device; it scales with 1/sqrt(nfin)
SIGMA_2FIN = 0.015

NFIN = re.compile(r"(?i)\bnfin\s*=\s*([0-9.eE+-]+)")


class MismatchError(ValueError):
    pass


def sigma(nfin):
    if not nfin > 0:
        raise MismatchError(f"nfin {nfin} is not positive")
    return SIGMA_2FIN * math.sqrt(2.0 / nfin)


def device_nfin(line):
    match = NFIN.search(line)
    if not match:
        raise MismatchError(f"no nfin on device line: {line}")
    return float(match.group(1))


def copies(cells, top, tag, rng, scale=1.0):
    """Subcircuit lines of top and everything under it, a copy for every instance, each
    transistor with its own delvtrand draw. Returns (lines, name of the top copy).

    Draws follow the netlist order, depth first, so a fixed rng seed gives fixed offsets.
    A scale of 0 gives the same structure without mismatch.
    """
    cells = {name.lower(): value for name, value in cells.items()}
    out = []

    def copy(name, path):
        if name not in cells:
            raise MismatchError(f"no subcircuit {name}")
        ports, body = cells[name]
        new = f"{name}_{tag}{path}"
        lines = [f".subckt {new} {' '.join(ports)}"]
        for line in body:
            line = line.split(" $ ")[0].rstrip()
            head = line.split()[0]
            if netlist.kind(line) == "transistor":
                if "delvtrand" in line.lower():
                    raise MismatchError(f"{head} already carries delvtrand")
                offset = scale * sigma(device_nfin(line)) * rng.standard_normal()
                line = f"{line} delvtrand={offset:.6e}"
            elif netlist.kind(line) == "instance":
                words = line.split()
                index = max(k for k, word in enumerate(words) if "=" not in word)
                child = copy(words[index].lower(), f"{path}_{head.lower()}")
                words[index] = child
                line = " ".join(words)
            lines.append(line)
        lines.append(f".ends {new}")
        out.extend(lines + [""])
        return new

    name = copy(top.lower(), "")
    return out, name
