"""Lock figures of a closed-loop run: codes per update and the 90-degree tap error per cycle."""

import numpy as np

from .measure import MeasureError, crossings, delays, wrapped_phase_error


def bits_to_codes(levels, threshold):
    """Codes from bit waveforms sampled at the same instants, least significant bit first."""
    levels = np.asarray(levels, float)
    if levels.ndim != 2 or levels.shape[0] == 0:
        raise MeasureError("no bit waveforms")
    weights = 2 ** np.arange(levels.shape[0])
    return (levels > threshold).astype(int).T @ weights


def sample(t, v, at):
    """Values of a waveform at the given instants (linear interpolation inside the record only)."""
    t = np.asarray(t, float)
    at = np.asarray(at, float)
    if at.size and (at.min() < t[0] or at.max() > t[-1]):
        raise MeasureError("sampling instant outside the record")
    return np.interp(at, t, v)


def tap_errors(t, reference, tap, level, period, target_fraction=0.25, edge="rise"):
    """Error of the tap against target_fraction of a period, one value a reference edge."""
    if edge not in ("rise", "fall"):
        raise MeasureError(f"no edge named {edge}")
    starts = crossings(t, reference, level, edge)
    ends = crossings(t, tap, level, edge)
    if starts.size < 2 or ends.size < 2:
        raise MeasureError("too few edges for tap errors")
    after = np.searchsorted(ends, starts, side="right")
    keep = after < ends.size
    delay = ends[after[keep]] - starts[keep]
    return starts[keep], wrapped_phase_error(delay, period, target_fraction)


def lock_figures(update_times, codes, cycle_times, errors, window=16, tap_limit=2e-12, code_limit=2):
    """locked, settled tap error, settling time and the window's code spread.

    Locked needs every code of the last window updates within code_limit of their median and
    every tap error in that span within tap_limit. The settling time is the first update after
    which both hold to the end of the run.
    """
    update_times = np.asarray(update_times, float)
    codes = np.asarray(codes, int)
    cycle_times = np.asarray(cycle_times, float)
    errors = np.asarray(errors, float)
    if update_times.size != codes.size:
        raise MeasureError("update times and codes differ in length")
    if codes.size < window + 1:
        raise MeasureError(f"{codes.size} updates, at least {window + 1} needed")
    if cycle_times.size != errors.size or errors.size == 0:
        raise MeasureError("no tap errors")
    start = update_times[-window]
    final = int(np.median(codes[-window:]))
    in_window = cycle_times >= start
    if not np.any(in_window):
        raise MeasureError("no tap edge inside the lock window")
    code_ok = np.abs(codes - final) <= code_limit
    worst_code = int(np.max(np.abs(codes[-window:] - final)))
    worst_error = float(np.max(np.abs(errors[in_window])))
    locked = bool(np.all(code_ok[-window:]) and worst_error <= tap_limit)

    settled_at = float("nan")
    for index in range(codes.size):
        if np.all(code_ok[index:]) and np.all(np.abs(errors[cycle_times >= update_times[index]]) <= tap_limit):
            settled_at = float(update_times[index])
            break
    return {
        "locked": int(locked),
        "tap_error": float(np.mean(errors[in_window])),
        "tap_error_worst": worst_error,
        "code": final,
        "code_spread": worst_code,
        "settled_at": settled_at,
    }


def code_median_distance(codes, window=16):
    """Largest distance of the last window codes from their median, in LSB.

    A loop that dithers between two codes stays within 0.5 of that median, while a walk over the
    window puts its ends a code or more away. The median of an even count is the mean of its two
    middle codes.
    """
    try:
        codes = np.asarray(codes, float)
    except (TypeError, ValueError):
        raise MeasureError("codes are not numbers") from None
    if codes.ndim != 1:
        raise MeasureError(f"codes of shape {codes.shape}, one row expected")
    if window < 1 or codes.size < window:
        raise MeasureError(f"{codes.size} codes, {window} needed")
    last = codes[-window:]
    if not np.all(np.isfinite(last)) or np.any(last != np.round(last)):
        raise MeasureError("a code that is not a whole number")
    return float(np.max(np.abs(last - np.median(last))))


def tap_spacings(t, taps, level, period, edge="rise", count=8):
    """Mean spacing from each tap to the next (P0 to P1, ..., P7 to P0) over the last count edges."""
    if len(taps) < 2:
        raise MeasureError("at least two taps are needed")
    edges = [crossings(t, wave, level, edge) for wave in taps]
    spacings = []
    for k in range(len(taps)):
        values = delays(edges[k], edges[(k + 1) % len(taps)], period)
        if values.size < count:
            raise MeasureError(f"tap {k}: {values.size} edges, {count} needed")
        spacings.append(float(np.mean(values[-count:])))
    if abs(sum(spacings) - period) > 0.05 * period:
        raise MeasureError(f"tap spacings add up to {sum(spacings):.4g} s, not one period")
    return spacings


def edge_jitter(t, reference, output, reference_level, output_level, start, stop, period, min_edges):
    """Peak-to-peak of the output's rising-edge times against the reference's over [start, stop].

    Each output edge is paired with the reference edge before it, and the delays are unwrapped about
    their median, so a constant delay of any length drops out.
    """
    if not stop > start:
        raise MeasureError("the jitter window is empty")
    starts = crossings(t, reference, reference_level, "rise")
    ends = crossings(t, output, output_level, "rise")
    ends = ends[(ends >= start) & (ends <= stop)]
    if ends.size < min_edges:
        raise MeasureError(f"{ends.size} output edges in the jitter window, {min_edges} needed")
    before = np.searchsorted(starts, ends, side="right") - 1
    if np.any(before < 0):
        raise MeasureError("an output edge without a reference edge before it")
    delay = ends - starts[before]
    centre = np.median(delay)
    deviation = (delay - centre + period / 2) % period - period / 2
    return float(np.max(deviation) - np.min(deviation))
