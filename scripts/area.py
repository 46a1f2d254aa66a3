#!/usr/bin/env python3
"""Estimate of the analog area from fin counts and capacitor values in spice/*.sp.

The kit gives no layout of these blocks, so the area is a count times assumed densities:

  fin footprint    one fin pitch (27 nm) by two contacted gate pitches (2 x 54 nm), times a layout
                   factor of 3 for wells, diffusion breaks, guard rings and local wiring
  MOS capacitor    10 fF/um2 for capacitors of 1 pF and more (decoupling, reference and bias filters)
  metal capacitor  2 fF/um2 for capacitors under 1 pF (trims, mixing node, coupling, filter sections)

Wire-load capacitors ({cwire}) are no devices and are left out. Resistors are counted and listed but
not in the area, because the kit has no resistor device to size them from.
"""

import argparse
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

FIN_PITCH_UM = 0.027
GATE_PITCH_UM = 0.054
LAYOUT_FACTOR = 3.0
FIN_AREA_UM2 = FIN_PITCH_UM * 2 * GATE_PITCH_UM * LAYOUT_FACTOR
MOS_CAP_F_PER_UM2 = 10e-15
METAL_CAP_F_PER_UM2 = 2e-15
MOS_CAP_LEAST_F = 1e-12

SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
          "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?$", re.IGNORECASE)
# an element value as the netlists write it: a number, or {number*rfac} and {number*cfac}
VALUE = re.compile(r"^\{?\s*([^*{}\s]+)\s*(?:\*\s*(rfac|cfac)\s*)?\}?$")
MODEL = re.compile(r"^[np]mos_(slvt|lvt|rvt|sram)$")


class NetlistError(ValueError):
    pass


@dataclass
class Subcircuit:
    name: str
    ports: list
    fins: int = 0
    devices: int = 0
    mos_cap: float = 0.0
    metal_cap: float = 0.0
    resistance: float = 0.0
    instances: list = field(default_factory=list)


def number(text):
    match = NUMBER.match(text)
    if not match:
        raise NetlistError(f"not a number: {text}")
    return float(match.group(1)) * SUFFIX.get((match.group(2) or "").lower(), 1.0)


def element_value(text, where):
    match = VALUE.match(text)
    if not match:
        raise NetlistError(f"{where}: unreadable value {text}")
    return number(match.group(1))


def logical_lines(path):
    lines = []
    for line_number, raw in enumerate(Path(path).read_text().splitlines(), 1):
        text = raw.split("$", 1)[0].rstrip()
        if not text.strip() or text.lstrip().startswith("*"):
            continue
        if text.startswith("+"):
            if not lines:
                raise NetlistError(f"{path}:{line_number}: continuation with no line before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + text[1:].strip())
        else:
            lines.append((f"{path}:{line_number}", text.strip()))
    return lines


def parse(paths):
    subcircuits = {}
    for path in paths:
        current = None
        for where, line in logical_lines(path):
            words = line.split()
            head = words[0].lower()

            if head == ".subckt":
                if current is not None or len(words) < 2:
                    raise NetlistError(f"{where}: misplaced .subckt")
                current = Subcircuit(words[1], words[2:])
                if current.name in subcircuits:
                    raise NetlistError(f"{where}: subcircuit {current.name} defined twice")
                subcircuits[current.name] = current
                continue
            if head == ".ends":
                if current is None:
                    raise NetlistError(f"{where}: .ends outside a subcircuit")
                current = None
                continue
            if current is None:
                raise NetlistError(f"{where}: line outside a subcircuit: {line}")

            kind = head[0]
            if kind == "n":
                add_device(current, words, where)
            elif kind == "c":
                add_capacitor(current, words, where)
            elif kind == "r":
                if len(words) != 4:
                    raise NetlistError(f"{where}: resistor needs two nodes and a value: {line}")
                current.resistance += element_value(words[3], where)
            elif kind == "x":
                if len(words) < 3 or "=" in line:
                    raise NetlistError(f"{where}: instance needs nodes and a subcircuit: {line}")
                current.instances.append((words[0], words[-1], len(words) - 2, where))
            else:
                raise NetlistError(f"{where}: element not counted: {line}")
        if current is not None:
            raise NetlistError(f"{path}: subcircuit {current.name} has no .ends")
    for subcircuit in subcircuits.values():
        for name, cell, nodes, where in subcircuit.instances:
            if cell not in subcircuits:
                raise NetlistError(f"{where}: {name} names unknown subcircuit {cell}")
            if nodes != len(subcircuits[cell].ports):
                raise NetlistError(f"{where}: {name} has {nodes} nodes, {cell} has {len(subcircuits[cell].ports)} ports")
    return subcircuits


def add_device(subcircuit, words, where):
    if len(words) < 7 or not MODEL.match(words[5].lower()):
        raise NetlistError(f"{where}: device needs d g s b and an ASAP7 model: {' '.join(words)}")
    parameters = dict(word.lower().split("=", 1) for word in words[6:] if "=" in word)
    if len(parameters) != len(words) - 6 or "nfin" not in parameters:
        raise NetlistError(f"{where}: device without a readable nfin: {' '.join(words)}")
    fins = parameters["nfin"]
    if not fins.isdigit() or int(fins) < 1:
        raise NetlistError(f"{where}: nfin must be a positive integer: {fins}")
    subcircuit.fins += int(fins)
    subcircuit.devices += 1


def add_capacitor(subcircuit, words, where):
    if len(words) != 4:
        raise NetlistError(f"{where}: capacitor needs two nodes and a value: {' '.join(words)}")
    if words[3].replace(" ", "").lower() == "{cwire}":
        return
    value = element_value(words[3], where)
    if value >= MOS_CAP_LEAST_F:
        subcircuit.mos_cap += value
    else:
        subcircuit.metal_cap += value


def totals(subcircuits, name, seen=()):
    if name in seen:
        raise NetlistError(f"subcircuit {name} instances itself")
    cell = subcircuits[name]
    result = {"devices": cell.devices, "fins": cell.fins, "mos_cap": cell.mos_cap,
              "metal_cap": cell.metal_cap, "resistance": cell.resistance}
    for _, child, _, _ in cell.instances:
        for key, value in totals(subcircuits, child, seen + (name,)).items():
            result[key] += value
    return result


def area(total):
    fin_area = total["fins"] * FIN_AREA_UM2
    capacitor_area = total["mos_cap"] / MOS_CAP_F_PER_UM2 + total["metal_cap"] / METAL_CAP_F_PER_UM2
    return fin_area, capacitor_area, fin_area + capacitor_area


def blocks(subcircuits, top):
    if top not in subcircuits:
        raise NetlistError(f"no subcircuit {top}")
    cell = subcircuits[top]
    rows = []
    if cell.devices or cell.mos_cap or cell.metal_cap or cell.resistance:
        own = Subcircuit(top, [], cell.fins, cell.devices, cell.mos_cap, cell.metal_cap, cell.resistance)
        rows.append((top, top, totals({top: own}, top)))
    for instance, child, _, _ in cell.instances:
        rows.append((instance, child, totals(subcircuits, child)))
    if not rows:
        raise NetlistError(f"{top} holds nothing to count")
    return rows


HEADER = ["Instance", "Block", "Devices", "Fins", "Fin area (um2)", "MOS C (pF)", "Metal C (fF)",
          "C area (um2)", "Area (um2)", "R, not in area (kohm)"]


def table(rows):
    body = []
    sums = dict.fromkeys(["devices", "fins", "mos_cap", "metal_cap", "resistance"], 0.0)
    for instance, block, total in rows:
        fin_area, capacitor_area, whole = area(total)
        body.append([instance, block, f"{total['devices']}", f"{total['fins']}", f"{fin_area:.1f}",
                     f"{total['mos_cap'] * 1e12:.1f}", f"{total['metal_cap'] * 1e15:.1f}",
                     f"{capacitor_area:.1f}", f"{whole:.1f}", f"{total['resistance'] / 1e3:.1f}"])
        for key in sums:
            sums[key] += total[key]
    fin_area, capacitor_area, whole = area(sums)
    body.append(["total", "", f"{sums['devices']:.0f}", f"{sums['fins']:.0f}", f"{fin_area:.1f}",
                 f"{sums['mos_cap'] * 1e12:.1f}", f"{sums['metal_cap'] * 1e15:.1f}",
                 f"{capacitor_area:.1f}", f"{whole:.1f}", f"{sums['resistance'] / 1e3:.1f}"])
    return body, whole


def text_table(body):
    widths = [max(len(row[index]) for row in [HEADER] + body) for index in range(len(HEADER))]
    return "\n".join("  ".join(cell.rjust(width) for cell, width in zip(row, widths)) for row in [HEADER] + body)


def rst_table(body, sources):
    lines = [f".. generated by scripts/area.py from {sources}; make datasheet rewrites it", "",
             ".. list-table::", "   :header-rows: 1", ""]
    for row in [HEADER] + body:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}".rstrip() for cell in row[1:]]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlists", nargs="*", help="default: spice/*.sp")
    parser.add_argument("--top", default="habqdll")
    parser.add_argument("--rst", help="also write the table as reStructuredText")
    args = parser.parse_args(argv)

    paths = args.netlists or sorted(str(path) for path in (ROOT / "spice").glob("*.sp"))
    if not paths:
        raise SystemExit("no netlists")
    try:
        rows = blocks(parse(paths), args.top)
    except (NetlistError, OSError) as error:
        raise SystemExit(f"area: {error}")
    body, whole = table(rows)
    print(text_table(body))
    print(f"area_um2 = {whole:.1f}")
    if args.rst:
        sources = "spice/*.sp" if not args.netlists else " ".join(args.netlists)
        Path(args.rst).write_text(rst_table(body, sources))
    return 0


if __name__ == "__main__":
    sys.exit(main())
