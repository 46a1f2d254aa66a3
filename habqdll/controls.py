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
    if not 0 <= trim <= 63:
        raise ValueError(f"trim {trim} is outside 0 to 63")
    return {f"T{k}": (trim >> k) & 1 for k in range(6)}


def reset_state(code, band, pi_code=0, trim=32, regulator=1):
    """Levels of every decoded output in reset with the given presets."""
    levels = dac_selects(code) | band_bits(band) | pi_selects(pi_code) | trim_bits(trim)
    levels.update({"LDO_EN": regulator, "TMODE": 0})
    return levels
