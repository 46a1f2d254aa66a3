"""Device counts of a hierarchical SPICE netlist."""

import re
from collections import Counter
from pathlib import Path


class NetlistError(ValueError):
    pass


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip() if not raw.lstrip().startswith("*") else ""
        if not line.strip():
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise NetlistError("continuation line with nothing to continue")
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def subcircuits(texts):
    """{name: (ports, [element lines])} from the texts of one or more files."""
    found, current = {}, None
    for text in texts:
        for line in logical_lines(text):
            words = line.split()
            head = words[0].lower()
            if head == ".subckt":
                if current is not None:
                    raise NetlistError(f"subcircuit {current} is not closed")
                current = words[1].lower()
                found[current] = ([w for w in words[2:] if "=" not in w], [])
            elif head == ".ends":
                if current is None:
                    raise NetlistError(".ends outside a subcircuit")
                current = None
            elif current is not None and not head.startswith("."):
                found[current][1].append(line)
    if current is not None:
        raise NetlistError(f"subcircuit {current} is not closed")
    return found


def kind(line):
    """transistor, resistor, capacitor, wire (a Cw_ capacitor), instance or other."""
    name = line.split()[0].lower()
    if name.startswith("n"):
        return "transistor"
    if name.startswith("x"):
        return "instance"
    if name.startswith("r"):
        return "resistor"
    if name.startswith("cw"):
        return "wire"
    if name.startswith("c"):
        return "capacitor"
    return "other"


def count(cells, top):
    """Devices of each kind inside subcircuit top, flattened."""
    top = top.lower()
    if top not in cells:
        raise NetlistError(f"no subcircuit {top}")
    memo = {}

    def walk(name, stack):
        if name in memo:
            return memo[name]
        if name in stack:
            raise NetlistError(f"subcircuit {name} instantiates itself")
        total = Counter()
        for line in cells[name][1]:
            what = kind(line)
            if what == "instance":
                words = [w for w in line.split() if "=" not in w]
                child = words[-1].lower()
                if child not in cells:
                    raise NetlistError(f"{name} uses undefined subcircuit {child}")
                total += walk(child, stack | {name})
            else:
                total[what] += 1
        memo[name] = total
        return total

    return walk(top, frozenset())


def count_files(paths, top):
    return count(subcircuits(Path(path).read_text() for path in paths), top)


def count_deck(text):
    """Flattened devices of a whole deck (its own subcircuits plus top-level elements)."""
    cells = subcircuits([text])
    body, inside = [], False
    for line in logical_lines(text):
        head = line.split()[0].lower()
        if head == ".subckt":
            inside = True
        elif head == ".ends":
            inside = False
        elif not inside and not head.startswith("."):
            body.append(line)
    cells["__deck__"] = ([], body)
    return count(cells, "__deck__")


def included(text, base):
    """The text of a deck with its .include lines expanded, recursively."""
    out = []
    for line in text.splitlines():
        match = re.match(r"(?i)^\s*\.include\s+\"?([^\"\s]+)\"?", line)
        if match:
            path = Path(match.group(1))
            if not path.is_absolute():
                path = Path(base) / path
            if path.suffix == ".pm" or "models" in path.parts:
                continue
            out.append(included(path.read_text(), path.parent))
        else:
            out.append(line)
    return "\n".join(out)
