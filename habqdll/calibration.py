"""Trim arithmetic of the detector calibration, from measured detector outputs and trim steps.

Voltages are differential filter outputs in mV, delays in ps. The comparator decides 1 when its
input exceeds the threshold of its trim code, and the threshold falls as the code rises.
"""

import numpy as np

CODES = 128
CENTRE = 64


class CalibrationError(ValueError):
    pass


def code_bits(code, width=7):
    if not 0 <= code < 2 ** width:
        raise CalibrationError(f"trim code {code} is outside 0 to {2 ** width - 1}")
    return [(code >> k) & 1 for k in range(width)]


def thresholds(centre, weights):
    """Threshold of every code from the threshold at code 64 and the measured bit weights.

    weights[k] is how far setting bit k lowers the threshold, so the table falls with the code.
    """
    weights = np.asarray(weights, float)
    if weights.size != 7 or not np.all(np.isfinite(weights)):
        raise CalibrationError("seven finite bit weights are needed")
    if np.any(weights <= 0):
        raise CalibrationError("a bit weight that does not lower the threshold")
    reference = np.array(code_bits(CENTRE), float)
    return np.array([centre - np.dot(np.array(code_bits(c), float) - reference, weights)
                     for c in range(CODES)])


def search(target, table):
    """Code at which a comparator reading target flips, as a successive search finds it.

    The search ends at the code whose threshold lies nearest the target, so a target beyond either
    end of the table ends at code 0 or 127, where the sequencer raises ERROR (at_range_end).
    """
    table = np.asarray(table, float)
    if table.size != CODES or not np.isfinite(target):
        raise CalibrationError("a threshold table of 128 codes and a finite target are needed")
    return int(np.argmin(np.abs(table - target)))


def at_range_end(code):
    return code <= 0 or code >= CODES - 1


def swap_code(offset_code, swap_flip):
    """Trim after the swap search: V0 - (Vs - V0) / 2, in codes, halves rounded toward V0."""
    move = swap_flip - offset_code
    code = offset_code - int(move / 2)
    if not 0 <= code < CODES:
        raise CalibrationError(f"swap trim {code} lies outside the code range")
    return code


def lock_delay(level, slope, threshold, quadrature):
    """Delay at which a detector of output level (at quadrature) and slope (mV/ps) meets threshold."""
    if not slope < 0:
        raise CalibrationError("the detector output must fall as the tap moves late")
    return quadrature + (threshold - level) / slope


def calibrate(normal, swapped, tmode, table, quadrature):
    """Offset trim, swap trim and the residual of one detector.

    normal and swapped are (output at quadrature, slope) of the two port configurations, each slope
    taken along the path by which the loop moves the tap, and tmode the test-mode outputs of both
    configurations, table the comparator's threshold by code. The offset trim nulls the mean of
    both test-mode outputs, because the rf feedthrough changes sign with the ports. A search that
    ends at code 0 or 127, or a swap trim outside the codes, is an ERROR of the sequencer: the row
    then has range_end set and no residual (NaN).
    """
    level_normal, slope_normal = normal
    level_swapped, slope_swapped = swapped
    offset = search(0.5 * (tmode[0] + tmode[1]), table)
    locked = lock_delay(level_normal, slope_normal, table[offset], quadrature)
    flip = search(level_swapped + slope_swapped * (locked - quadrature), table)
    untrimmed = lock_delay(level_normal, slope_normal, table[CENTRE], quadrature)
    row = {"offset_code": offset, "swap_code": flip, "untrimmed_ps": untrimmed - quadrature,
           "offset_trimmed_ps": locked - quadrature}
    try:
        if at_range_end(offset) or at_range_end(flip):
            raise CalibrationError("a search ends at a range end")
        final = swap_code(offset, flip)
    except CalibrationError:
        return row | {"trim_code": None, "residual_ps": float("nan"), "range_end": True}
    settled = lock_delay(level_normal, slope_normal, table[final], quadrature)
    return row | {"trim_code": final, "residual_ps": settled - quadrature, "range_end": False}


def figure(values):
    """Mismatch figure: the larger of the worst value and |mean| + 3 sigma, 12 values or more."""
    values = np.asarray(values, float)
    if values.size < 12:
        raise CalibrationError(f"{values.size} values, at least 12 are needed")
    if not np.all(np.isfinite(values)):
        raise CalibrationError("a value that is not finite")
    return float(max(np.max(np.abs(values)), abs(np.mean(values)) + 3 * np.std(values, ddof=1)))


def duty_reading(direct, inverted, slope):
    """High-time error in ps of the lo tap from both polarities, and each polarity's own reading.

    direct is the output with the tap on LO, inverted with its complement on LO (P4 after L). The
    buffer's own duty error adds to both readings alike, while the tap's error changes sign, so
    half their difference keeps the tap and drops the buffer.
    """
    if not slope > 0:
        raise CalibrationError("the duty slope must be positive")
    first, second = direct / slope, inverted / slope
    return 0.5 * (first - second), first, -second
