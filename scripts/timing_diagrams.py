#!/usr/bin/env python3
"""Timing diagrams of the logic from short closed-loop runs of the RTL (rtl/tb/trace_cases.py).

timing_diagrams.py [--out doc/timing] [--folder build/timing] [--cases NAME ...]
"""

import argparse
import json
import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from matplotlib.ticker import MaxNLocator  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "rtl" / "tb"))

GENERATOR = "scripts/timing_diagrams.py (make timing-diagrams)"
MODULE = "trace_cases"
SIGNALS = ("rst_n", "state", "mode", "band", "code", "cmp", "trim", "htrim", "dtrim", "ldo_en", "lock", "error",
           "control")
WIDTH = {"rst_n": 1, "cmp": 1, "ldo_en": 1, "lock": 1, "error": 1, "state": 4, "mode": 3, "band": 2, "code": 7,
         "trim": 7, "htrim": 5, "dtrim": 5, "control": 8}
STATES = {0: "regulator up", 1: "offset trim", 2: "band search", 3: "acquire", 4: "swap trim", 5: "half-line trim",
          6: "duty trim", 7: "harmonic check", 8: "track", 9: "bypass"}
SHORT = {0: "reg. up", 1: "offset", 2: "band", 3: "acq.", 4: "swap", 5: "half-line", 6: "duty", 7: "harm.",
         8: "track", 9: "bypass"}
RUN = "RTL under cocotb (Verilator), loop-model plant at tt ({plant}), case trace_cases.{case}"

# rows: kind, label, and the signals drawn
ROWS = {
    "rst_n": ("digital", "RST_N", "rst_n"),
    "state": ("bus", "state", "state"),
    "mode": ("bus", "detector\nmode", "mode"),
    "band": ("bus", "band", "band"),
    "code": ("line", "DAC code", ("code",)),
    "cmp": ("rate", "CMP high\nin 8", "cmp"),
    "trim": ("line", "TRIM", ("trim",)),
    "fine": ("line", "HTRIM\nDTRIM", ("htrim", "dtrim")),
    "hold": ("digital", "hold", "hold"),
    "bypass": ("digital", "bypass", "bypass"),
    "lock": ("digital", "LOCK", "lock"),
    "error": ("digital", "ERROR", "error"),
}
HEIGHT = {"digital": 0.55, "bus": 0.75, "line": 1.3, "rate": 1.0}

FIGURES = {
    "startup": ("Start-up from reset to LOCK at 3.2 GHz",
                ("rst_n", "state", "mode", "band", "code", "cmp", "trim", "fine", "lock", "error"), True),
    "hold": ("Hold in lock while the input moves the null 6 codes, then released",
             ("state", "hold", "band", "code", "cmp", "lock"), False),
    "bypass": ("Bypass from lock, a second bypass code and band, then released",
               ("state", "bypass", "band", "code", "cmp", "lock"), False),
    "relock": ("Input step from 3.2 to 3.35 GHz in lock: LOCK falls and rises again in track",
               ("state", "band", "code", "cmp", "lock", "error"), False),
    "handover": ("Band hand-over: input step from 3.2 to 3.1 GHz, band 1 runs out at code 0 and band 2 takes over "
                 "at code 121",
                 ("state", "band", "code", "cmp", "lock"), False),
    "error": ("Input at 5.68 GHz, 10% above band 0's reach at code 121: ERROR from band search",
              ("rst_n", "state", "mode", "band", "code", "cmp", "trim", "lock", "error"), True),
}

# the regulator wait (8192 updates) is drawn as this many
CUT_WIDTH = 40

# width of a 5.5-point character as a share of the drawn span
LABEL_CHARACTER = 0.0055


class TraceError(ValueError):
    pass


# traces

def read_trace(path):
    """A trace written by rtl/tb/trace_cases.py, checked signal by signal."""
    path = Path(path)
    if not path.is_file():
        raise TraceError(f"no trace at {path}")
    try:
        trace = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise TraceError(f"{path} is garbled: {error}") from None
    if not isinstance(trace, dict) or not isinstance(trace.get("signals"), dict):
        raise TraceError(f"{path} holds no signals")
    for key in ("case", "plant"):
        if not isinstance(trace.get(key), str) or not trace[key]:
            raise TraceError(f"{path} names no {key}")
    signals = trace["signals"]
    missing = [name for name in SIGNALS if name not in signals]
    if missing:
        raise TraceError(f"{path} lacks {', '.join(missing)}")
    count = trace.get("updates")
    if not isinstance(count, int) or count < 2:
        raise TraceError(f"{path} gives no count of updates")
    for name in SIGNALS:
        values = signals[name]
        if not isinstance(values, list) or len(values) != count:
            raise TraceError(f"{path}: {name} does not hold {count} values")
        if not all(isinstance(value, int) and not isinstance(value, bool) and 0 <= value < 2 ** WIDTH[name]
                   for value in values):
            raise TraceError(f"{path}: {name} holds a value that is not a {WIDTH[name]}-bit code")
    unknown = sorted(set(signals["state"]) - set(STATES))
    if unknown:
        raise TraceError(f"{path}: state codes {unknown} name no state")
    if signals["rst_n"][0] != 0 or 1 not in signals["rst_n"]:
        raise TraceError(f"{path} does not start in reset and leave it")
    for mark in trace.get("marks", []):
        if not isinstance(mark, dict) or not isinstance(mark.get("index"), int) or not 0 <= mark["index"] < count \
                or not isinstance(mark.get("text"), str):
            raise TraceError(f"{path} holds a mark that names no update: {mark!r}")
    view = trace.get("view")
    if view is not None and not (isinstance(view, list) and len(view) == 2 and all(isinstance(v, int) for v in view)
                                 and 0 <= view[0] < view[1] <= count):
        raise TraceError(f"{path} holds a view outside its updates: {view!r}")
    return trace


def segments(values):
    """Runs of equal values as (start, end, value), end exclusive."""
    runs = []
    for index, value in enumerate(values):
        if runs and runs[-1][2] == value:
            runs[-1][1] = index + 1
        else:
            runs.append([index, index + 1, value])
    return [tuple(run) for run in runs]


def state_sequence(trace):
    """States in the order entered, with reset first while RST_N is low."""
    names = ["reset" if not rst_n else STATES[state]
             for rst_n, state in zip(trace["signals"]["rst_n"], trace["signals"]["state"])]
    return [name for _, _, name in segments(names)]


def decision_rate(decisions, width=8):
    """Share of high decisions in the last width updates (fewer at the start)."""
    values = np.asarray(decisions, dtype=float)
    if values.ndim != 1 or not len(values) or width < 1:
        raise TraceError("no decisions to average")
    sums = np.cumsum(np.concatenate(([0.0], values)))
    ends = np.arange(1, len(values) + 1)
    starts = np.maximum(ends - width, 0)
    return (sums[ends] - sums[starts]) / (ends - starts)


class Axis:
    """Update count to drawn position, with one span of updates squeezed to a fixed width."""

    def __init__(self, cut=None, width=CUT_WIDTH):
        if cut is not None and not cut[1] - cut[0] > width > 0:
            raise TraceError(f"cut {cut} is not wider than {width} updates")
        self.cut = cut
        self.width = width

    def __call__(self, index):
        index = np.asarray(index, dtype=float)
        if self.cut is None:
            return index
        start, end = self.cut
        squeezed = start + (index - start) * self.width / (end - start)
        return np.where(index < start, index, np.where(index > end, index - (end - start) + self.width, squeezed))


def regulator_cut(trace):
    """Span of the regulator wait to squeeze, 8 updates in from either end, or None when it is short."""
    signals = trace["signals"]
    for start, end, value in segments(list(zip(signals["rst_n"], signals["state"]))):
        if value == (1, 0) and end - start > CUT_WIDTH + 16:
            return start + 8, end - 8
    return None


# drawing

def digital(axis, x, values):
    axis.fill_between(x, 0, values, step="post", color="tab:blue", alpha=0.25, linewidth=0)
    axis.step(x, values, where="post", color="tab:blue", linewidth=0.8)
    axis.set_ylim(-0.2, 1.3)
    axis.set_yticks([])


def bus(axis, x, values, names=None):
    span = x[-1] - x[0]
    for start, end, value in segments(list(values)):
        left, right = x[start], x[min(end, len(x) - 1)]
        edge = min(0.004 * span, (right - left) / 2)
        axis.fill([left, left + edge, right - edge, right, right - edge, left + edge],
                  [0.5, 0.95, 0.95, 0.5, 0.05, 0.05], facecolor="#e8eef7", edgecolor="tab:blue", linewidth=0.6)
        label = names.get(value, str(value)) if names else str(value)
        if right - left < LABEL_CHARACTER * span * (len(label) + 2):
            label = str(value)
        if right - left >= LABEL_CHARACTER * span * (len(label) + 0.5):
            axis.text((left + right) / 2, 0.5, label, ha="center", va="center", fontsize=5.5)
    axis.set_ylim(0, 1)
    axis.set_yticks([])


def row_values(signals, name):
    if name == "hold":
        return [value & 1 for value in signals["control"]]
    if name == "bypass":
        return [value >> 1 & 1 for value in signals["control"]]
    return signals[name]


def draw(trace, out, name):
    title, rows, cut_wait = FIGURES[name]
    signals = trace["signals"]
    count = trace["updates"]
    release = signals["rst_n"].index(1)
    first, last = trace.get("view") or [0, count]
    axis_map = Axis(regulator_cut(trace) if cut_wait else None)
    x = axis_map(np.arange(first, last + 1))
    window = slice(first, last)

    heights = [HEIGHT[ROWS[row][0]] for row in rows]
    figure, axes = plt.subplots(len(rows), 1, sharex=True, figsize=(9, 4), dpi=100,
                                gridspec_kw={"height_ratios": heights, "hspace": 0.12})
    for axis, row in zip(axes, rows):
        kind, label, source = ROWS[row]
        if kind == "digital":
            values = np.asarray(row_values(signals, source)[window])
            digital(axis, x, np.append(values, values[-1]))
        elif kind == "bus":
            values = row_values(signals, source)[window]
            bus(axis, x, values + [values[-1]], SHORT if row == "state" else None)
        elif kind == "rate":
            rate = decision_rate(signals[source])[window]
            axis.step(x, np.append(rate, rate[-1]), where="post", color="tab:green", linewidth=0.8)
            axis.set_ylim(-0.1, 1.1)
            axis.set_yticks([0, 1])
        else:
            for source_name, colour in zip(source, ("tab:blue", "tab:orange")):
                values = np.asarray(signals[source_name][window])
                axis.step(x, np.append(values, values[-1]), where="post", color=colour, linewidth=0.8,
                          label=source_name.upper())
            if len(source) > 1:
                axis.legend(fontsize=5, loc="upper left", ncol=2, frameon=False, borderpad=0.1)
            axis.margins(y=0.15)
            axis.yaxis.set_major_locator(MaxNLocator(nbins=3, integer=True))
        axis.set_ylabel(label, rotation=0, ha="right", va="center", fontsize=6.5)
        axis.tick_params(labelsize=6, length=2)
        axis.grid(True, axis="x", alpha=0.3, linewidth=0.5)
        for side in ("top", "right"):
            axis.spines[side].set_visible(False)

    # events and the squeezed span
    labels = []
    for mark in trace.get("marks", []):
        if first <= mark["index"] < last:
            position = float(axis_map(mark["index"]))
            for axis in axes:
                axis.axvline(position, color="tab:red", linestyle="--", linewidth=0.6)
            labels.append((position, mark["text"], "tab:red"))
    if axis_map.cut is not None:
        start, end = axis_map.cut
        for axis in axes:
            axis.axvspan(float(axis_map(start)), float(axis_map(end)), facecolor="0.5", alpha=0.12, linewidth=0)
        labels.append((float(axis_map(start)), f"regulator wait, {end - start} updates squeezed", "0.3"))
    span = x[-1] - x[0]
    ends = []
    for position, text, colour in sorted(labels):
        level = next((level for level, end in enumerate(ends) if end < position), len(ends))
        if level == len(ends):
            ends.append(0)
        ends[level] = position + LABEL_CHARACTER * span * (len(text) + 2)
        axes[0].annotate(text, xy=(position, 1), xycoords=("data", "axes fraction"), xytext=(1, 2 + 7 * level),
                         textcoords="offset points", fontsize=5.5, color=colour, ha="left", va="bottom")

    release_cut = axis_map.cut and tuple(value - release for value in axis_map.cut)
    ticks = tick_positions(first - release, last - release, release_cut)
    axes[-1].set_xticks([float(axis_map(tick + release)) for tick in ticks])
    axes[-1].set_xticklabels([str(tick) for tick in ticks])
    axes[-1].set_xlabel("CKDIV update after the reset release", fontsize=6.5)
    axes[-1].set_xlim(x[0], x[-1])

    run = RUN.format(case=trace["case"], plant=trace["plant"])
    figure.suptitle(title, fontsize=8, y=0.995)
    figure.text(0.5, 0.948, run, ha="center", fontsize=5.5, color="0.35")
    figure.subplots_adjust(left=0.09, right=0.99, top=0.87, bottom=0.1)
    figure.savefig(out, dpi=100, metadata={"Title": title, "Software": GENERATOR, "Source": run})
    plt.close(figure)


def tick_positions(first, last, cut=None, count=10):
    """Round tick values over [first, last], none inside a squeezed span, whose end gets its own tick."""
    shown = last - first - (cut[1] - cut[0] if cut else 0)
    step = 10 ** math.floor(math.log10(max(shown / count, 1)))
    step = next(size * step for size in (1, 2, 5, 10) if shown / (size * step) <= count)
    ticks = list(range(math.ceil(first / step) * step, last + 1, step))
    if cut is None:
        return ticks
    return sorted([tick for tick in ticks if not cut[0] < tick < cut[1] + step / 2] + [cut[1]])


# runs

def run_cases(folder, cases=None):
    """Builds the logic and runs the trace cases (all of FIGURES by default) into folder/traces; fails when
    a case fails or writes no trace."""
    import runner
    import rtl as bench

    cases = list(cases or FIGURES)
    unknown = [name for name in cases if name not in FIGURES]
    if unknown:
        raise TraceError(f"no trace case {', '.join(unknown)}")
    pattern = rf"^{MODULE}\.({'|'.join(cases)})$"
    folder = Path(folder).resolve()
    traces = folder / "traces"
    traces.mkdir(parents=True, exist_ok=True)
    for stale in traces.glob("*.json"):
        stale.unlink()
    results = runner.run(folder, pattern=pattern, module=MODULE, environment={"HABQDLL_TRACE_DIR": str(traces)},
                         jobs=1)
    passed, failed = bench.read_results(results)
    if failed:
        raise TraceError(f"trace cases failed: {', '.join(failed)} (log in {folder / 'sim.log'})")
    if sorted(passed) != sorted(cases):
        raise TraceError(f"trace cases run: {', '.join(passed)}, not {', '.join(cases)}")
    return traces, passed


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", default=str(ROOT / "doc" / "timing"))
    parser.add_argument("--folder", default=str(ROOT / "build" / "timing"))
    parser.add_argument("--cases", nargs="+", choices=list(FIGURES))
    options = parser.parse_args(argv)
    traces, passed = run_cases(options.folder, options.cases)
    out = Path(options.out)
    out.mkdir(parents=True, exist_ok=True)
    for name in passed:
        trace = read_trace(traces / f"{name}.json")
        draw(trace, out / f"{name}.png", name)
        print(f"{out / f'{name}.png'}: {' > '.join(state_sequence(trace))}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except TraceError as error:
        print(f"timing diagrams failed: {error}", file=sys.stderr)
        sys.exit(1)
