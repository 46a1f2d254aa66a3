"""ngspice raw files of real data, binary or ascii, read into vectors by name.

One reader serves every bench that saves a run with `write` (the loop bench's probe and held-code
runs, the noise bench's kicked runs, the comparator's ladder and kick runs, the spacing bench's
state). A file that does not hold what its header says fails; nothing is read by guess.
"""

import re
from pathlib import Path

import numpy as np

from habqdll.measure import MeasureError

VARIABLE = re.compile(r"^\s*(\d+)\s+(\S+)\s+(\S+)")
# ngspice files a device parameter such as @n1[ids] as i(@n1[ids])
DEVICE = re.compile(r"^i\((@.*)\)$")


class RawError(MeasureError):
    pass


def header_value(lines, key, path):
    found = [line.split(":", 1)[1].strip() for line in lines if line.startswith(key + ":")]
    if len(found) != 1:
        raise RawError(f"{path}: {len(found)} '{key}' lines in the header, one expected")
    return found[0]


def ascii_values(lines, count, points, path):
    """The ascii body: each point opens with its index, then one value a line or all on one line."""
    numbers = []
    for line in lines:
        words = line.split()
        if not words:
            continue
        if len(numbers) % count == 0:
            if words[0] != str(len(numbers) // count):
                raise RawError(f"{path}: point {len(numbers) // count} opens with '{line.strip()}'")
            words = words[1:]
        numbers.extend(words)
    try:
        data = np.array(numbers, float)
    except ValueError:
        raise RawError(f"{path}: a value is not a number") from None
    if data.size != count * points:
        raise RawError(f"{path}: {data.size} values for {count} variables at {points} points")
    return data.reshape(points, count)


def read(path):
    """Vectors of the file's first plot as {lower-case name: array}; i(@dev[par]) is named @dev[par]."""
    path = Path(path)
    if not path.exists():
        raise RawError(f"{path} is missing")
    blob = path.read_bytes()
    marker = blob.find(b"Binary:\n")
    head = blob[:marker] if marker >= 0 else blob
    try:
        text = head.decode()
    except UnicodeDecodeError:
        raise RawError(f"{path}: the header is not text") from None
    lines = text.splitlines()
    if marker < 0 and "Values:" not in lines:
        raise RawError(f"{path}: neither a binary nor an ascii body")
    if not header_value(lines, "Flags", path).startswith("real"):
        raise RawError(f"{path}: not a raw file of real data")
    try:
        count = int(header_value(lines, "No. Variables", path))
        points = int(header_value(lines, "No. Points", path))
    except ValueError:
        raise RawError(f"{path}: the count of variables or points is not a number") from None
    if count < 1 or points < 1 or "Variables:" not in lines:
        raise RawError(f"{path}: {count} variables at {points} points")
    start = lines.index("Variables:") + 1
    rows = [VARIABLE.match(line) for line in lines[start:start + count]]
    if len(rows) != count or not all(rows) or [int(row.group(1)) for row in rows] != list(range(count)):
        raise RawError(f"{path}: garbled list of variables")
    if marker >= 0:
        body = blob[marker + len(b"Binary:\n"):]
        size = 8 * count * points
        # a second plot may follow the first in the same file, and then opens with its title
        if len(body) < size or (len(body) > size and not body[size:].startswith(b"Title:")):
            raise RawError(f"{path}: {len(body)} bytes of data for {count} variables at {points} points")
        data = np.frombuffer(body[:size], dtype="<f8").reshape(points, count)
    else:
        values = lines.index("Values:") + 1
        following = [k for k in range(values, len(lines)) if lines[k].startswith("Title:")]
        data = ascii_values(lines[values:following[0] if following else len(lines)], count, points, path)
    if not np.all(np.isfinite(data)):
        raise RawError(f"{path}: a value is not finite")
    names = [DEVICE.sub(r"\1", row.group(2).lower()) for row in rows]
    if len(set(names)) != len(names):
        raise RawError(f"{path}: a variable is named twice")
    return {name: data[:, k].copy() for k, name in enumerate(names)}


def node_state(vectors):
    """Node voltages at the last point, by node name without v( ); time, currents and branches left out."""
    state = {}
    for name, values in vectors.items():
        if name.startswith("v(") and name.endswith(")"):
            name = name[2:-1]
        if name == "time" or "#" in name or name.startswith("i(") or name.startswith("@"):
            continue
        state[name] = float(values[-1])
    if not state:
        raise RawError("the raw file holds no node voltage")
    return state
