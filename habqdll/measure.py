"""Waveform measurements shared by the benches."""

from pathlib import Path

import numpy as np


class MeasureError(ValueError):
    pass


def load_table(path):
    """The numbers of a whitespace table file as a 2-D array; a missing or garbled file fails."""
    path = Path(path)
    if not path.exists():
        raise MeasureError(f"{path} is missing")
    try:
        return np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasureError(f"{path} is garbled: {error}") from None


def read_wrdata(path, names):
    """Read an ngspice wrdata file (time, value pairs per vector) into {name: (t, v)}."""
    path = Path(path)
    data = load_table(path)
    if data.shape[1] != 2 * len(names) or data.shape[0] < 2:
        raise MeasureError(f"{path}: {data.shape[1]} columns for {len(names)} vectors")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path} holds a value that is not finite")
    return {name: (data[:, 2 * k], data[:, 2 * k + 1]) for k, name in enumerate(names)}


def crossings(t, v, level, edge="rise"):
    """Times at which v crosses level, linearly interpolated; edge is rise, fall or both."""
    t = np.asarray(t, float)
    v = np.asarray(v, float) - level
    if t.size != v.size or t.size < 2:
        raise MeasureError("waveform needs matching time and value arrays of two points or more")
    if np.any(np.diff(t) < 0):
        raise MeasureError("time is not monotonic")
    below = v < 0
    index = np.nonzero(below[:-1] != below[1:])[0]
    rising = below[index]
    if edge == "rise":
        index = index[rising]
    elif edge == "fall":
        index = index[~rising]
    elif edge != "both":
        raise MeasureError(f"unknown edge {edge}")
    t0, t1, v0, v1 = t[index], t[index + 1], v[index], v[index + 1]
    return t0 - v0 * (t1 - t0) / (v1 - v0)


def delays(t_from, t_to, period=None):
    """Delay from each edge of t_from to the first edge of t_to after it."""
    t_from = np.asarray(t_from, float)
    t_to = np.asarray(t_to, float)
    if t_from.size == 0 or t_to.size == 0:
        raise MeasureError("no edges to measure a delay between")
    after = np.searchsorted(t_to, t_from, side="right")
    keep = after < t_to.size
    if not np.any(keep):
        raise MeasureError("no edge follows the reference edges")
    result = t_to[after[keep]] - t_from[keep]
    if period is not None and np.any(result > period):
        raise MeasureError("a delay exceeds one period: edges are missing")
    return result


def settled_delay(t, reference, tap, level, count=4, edge="rise", period=None):
    """Mean delay from reference to tap over the last count edges, with its spread."""
    values = delays(crossings(t, reference, level, edge), crossings(t, tap, level, edge), period)
    if values.size < count:
        raise MeasureError(f"only {values.size} edges, {count} needed")
    tail = values[-count:]
    return float(np.mean(tail)), float(np.ptp(tail))


def wrapped_phase_error(delay, period, target_fraction=0.25):
    """Signed error of a delay against target_fraction of a period, wrapped into half a period."""
    error = delay - target_fraction * period
    return (error + period / 2) % period - period / 2


def logic_levels(values, supply):
    """0 or 1 for every sampled voltage; a level between 20 and 80 percent of the supply fails."""
    values = np.asarray(values, float)
    if values.size == 0:
        raise MeasureError("no output samples")
    bits = np.full(values.size, -1)
    bits[values < 0.2 * supply] = 0
    bits[values > 0.8 * supply] = 1
    if np.any(bits < 0):
        raise MeasureError(f"undecided output level {values[bits < 0][0]:.3f} V")
    return bits


def band_figures(delay, fast_target=62.5e-12, slow_target=100e-12, fast_guard=121, slow_guard=6):
    """Range figures from the 90-degree delays of every band.

    delay[band][code] holds the measured delays; a point that could not be measured is absent.
    Band 0 is the fastest. Returns the margins in s and codes and the least overlap of adjacent
    bands in percent of the narrower span. A figure whose points are absent is nan: the fast
    margin needs the fastest band's guard codes, the slow margin the slowest band's, the overlap
    every band's, and the margins in codes the range ends 127 and 0 as well.
    """
    bands = sorted(delay)
    if len(bands) < 2:
        raise MeasureError("at least two bands are needed")
    nan = float("nan")

    def value(band, code):
        result = delay[band].get(code, nan)
        return result if np.isfinite(result) else nan

    for band in bands:
        slow, fast = value(band, slow_guard), value(band, fast_guard)
        if np.isfinite(slow) and np.isfinite(fast) and not slow > fast:
            raise MeasureError(f"band {band}: delay does not fall from code {slow_guard} to {fast_guard}")
    if all(np.isnan(value(band, code)) for band in bands for code in (slow_guard, fast_guard)):
        raise MeasureError("no guard code was measured")
    first, last = bands[0], bands[-1]
    fast = fast_target - value(first, fast_guard)
    slow = value(last, slow_guard) - slow_target
    fast_slope = (value(first, fast_guard) - value(first, 127)) / (127 - fast_guard)
    slow_slope = (value(last, 0) - value(last, slow_guard)) / slow_guard
    overlaps = []
    for lower, upper in zip(bands, bands[1:]):
        span_lower = value(lower, slow_guard) - value(lower, fast_guard)
        span_upper = value(upper, slow_guard) - value(upper, fast_guard)
        shared = value(lower, slow_guard) - value(upper, fast_guard)
        parts = (span_lower, span_upper, shared)
        overlaps.append(nan if np.any(np.isnan(parts)) else 100.0 * shared / min(span_lower, span_upper))
    return {
        "fast_margin": fast,
        "slow_margin": slow,
        "fast_margin_codes": fast / fast_slope if fast_slope > 0 else nan,
        "slow_margin_codes": slow / slow_slope if slow_slope > 0 else nan,
        "overlap_pct": nan if any(np.isnan(overlaps)) else min(overlaps),
    }
