"""Waveform measurements shared by the benches."""

from pathlib import Path

import numpy as np


class MeasureError(ValueError):
    pass


def read_wrdata(path, names):
    """Read an ngspice wrdata file (time, value pairs per vector) into {name: (t, v)}."""
    path = Path(path)
    if not path.exists():
        raise MeasureError(f"{path} is missing")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasureError(f"{path} is garbled: {error}") from None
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


def band_figures(delay, fast_target=62.5e-12, slow_target=100e-12, fast_guard=121, slow_guard=6):
    """Range figures from the 90-degree delays of every band.

    delay[band][code] holds the measured delay at codes fast_guard and slow_guard at least, and the
    range ends 0 and 127 for the slopes. Band 0 is the fastest. Returns margins in s and codes and
    the least overlap of adjacent bands in percent of the narrower span.
    """
    bands = sorted(delay)
    if len(bands) < 2:
        raise MeasureError("at least two bands are needed")
    for band in bands:
        for code in (0, slow_guard, fast_guard, 127):
            if code not in delay[band] or not np.isfinite(delay[band][code]):
                raise MeasureError(f"band {band} has no delay at code {code}")
        if not delay[band][slow_guard] > delay[band][fast_guard]:
            raise MeasureError(f"band {band}: delay does not fall from code {slow_guard} to {fast_guard}")
    first, last = bands[0], bands[-1]
    fast = fast_target - delay[first][fast_guard]
    slow = delay[last][slow_guard] - slow_target
    fast_slope = (delay[first][fast_guard] - delay[first][127]) / (127 - fast_guard)
    slow_slope = (delay[last][0] - delay[last][slow_guard]) / slow_guard
    overlaps = []
    for lower, upper in zip(bands, bands[1:]):
        span_lower = delay[lower][slow_guard] - delay[lower][fast_guard]
        span_upper = delay[upper][slow_guard] - delay[upper][fast_guard]
        shared = delay[lower][slow_guard] - delay[upper][fast_guard]
        overlaps.append(100.0 * shared / min(span_lower, span_upper))
    return {
        "fast_margin": fast,
        "slow_margin": slow,
        "fast_margin_codes": fast / fast_slope if fast_slope > 0 else float("nan"),
        "slow_margin_codes": slow / slow_slope if slow_slope > 0 else float("nan"),
        "overlap_pct": min(overlaps),
    }
