"""Static levels of the logic's decoded outputs, for benches that run without the logic."""


def dac_selects(code):
    """{SBk: 0/1, FBj: 0/1} for a DAC code; selects are active low."""
    if not 0 <= code <= 127:
        raise ValueError(f"DAC code {code} is outside 0 to 127")
    segment, fine = code >> 3, code & 7
    tap = 8 - fine if segment & 1 else fine
    levels = {f"SB{k}": int(k not in (segment, segment + 1)) for k in range(17)}
    levels.update({f"FB{j}": int(j != tap) for j in range(9)})
    return levels


def band_bits(band):
    if not 0 <= band <= 3:
        raise ValueError(f"band {band} is outside 0 to 3")
    return {"BT1": int(band >= 1), "BT2": int(band >= 2), "BT3": int(band == 3)}


def pi_selects(code):
    """{PAk, PABk, PBk, PBBk, Wk, WBk: 0/1} for an interpolator code."""
    if not 0 <= code <= 127:
        raise ValueError(f"interpolator code {code} is outside 0 to 127")
    octant, fine = code >> 4, code & 15
    a_select = ((octant >> 1) + (octant & 1)) & 3
    b_select = octant >> 1
    on_b = 16 - fine if octant & 1 else fine
    levels = {}
    for k in range(4):
        levels[f"PA{k}"] = int(k == a_select)
        levels[f"PAB{k}"] = 1 - levels[f"PA{k}"]
        levels[f"PB{k}"] = int(k == b_select)
        levels[f"PBB{k}"] = 1 - levels[f"PB{k}"]
    for k in range(16):
        levels[f"W{k}"] = int(k < on_b)
        levels[f"WB{k}"] = 1 - levels[f"W{k}"]
    return levels


def trim_bits(trim):
    if not 0 <= trim <= 127:
        raise ValueError(f"trim {trim} is outside 0 to 127")
    return {f"T{k}": (trim >> k) & 1 for k in range(7)}


def line_trim_bits(prefix, trim):
    """HT0..HT4 or DT0..DT4 for a 5-bit line trim."""
    if prefix not in ("HT", "DT"):
        raise ValueError(f"no line trim named {prefix}")
    if not 0 <= trim <= 31:
        raise ValueError(f"{prefix} trim {trim} is outside 0 to 31")
    return {f"{prefix}{k}": (trim >> k) & 1 for k in range(5)}


# register DETECT: code, LO source, RF source, duty mode, test mode; sources 0 L/LB, 1 P2/P6, 2 P4/P0
DETECTOR_MODES = {
    "normal": (0, 0, 1, 0, 0),
    "swap": (1, 1, 0, 0, 0),
    "half_line": (2, 1, 2, 0, 0),
    "duty_l": (3, 0, 1, 1, 0),
    "duty_p4": (4, 2, 1, 1, 0),
    "offset": (5, 0, 1, 0, 1),
    "offset_swap": (6, 1, 0, 0, 1),
}


def detector_selects(mode):
    """{LS0..2, RS0..2, DM, TMODE: 0/1} of a detector mode."""
    if mode not in DETECTOR_MODES:
        raise ValueError(f"no detector mode {mode!r}")
    _, lo, rf, duty, test = DETECTOR_MODES[mode]
    levels = {f"LS{k}": int(k == lo) for k in range(3)}
    levels.update({f"RS{k}": int(k == rf) for k in range(3)})
    levels.update({"DM": duty, "TMODE": test})
    return levels


def reset_state(code, band, pi_code=0, trim=64, htrim=16, dtrim=16, mode="normal", regulator=1):
    """Levels of every decoded output in reset with the given presets."""
    levels = dac_selects(code) | band_bits(band) | pi_selects(pi_code) | trim_bits(trim)
    levels |= line_trim_bits("HT", htrim) | line_trim_bits("DT", dtrim) | detector_selects(mode)
    levels["LDO_EN"] = regulator
    return levels
