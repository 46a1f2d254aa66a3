#!/usr/bin/env python3
"""Compile the logic for d_cosim: build.py OUTDIR PRESET_CODE PRESET_BAND prints the .vvp path."""

import subprocess
import sys
from pathlib import Path

RTL = Path(__file__).resolve().parent
SOURCES = ["dac_decode.sv", "pi_decode.sv", "band_decode.sv", "integrator.sv", "regs.sv",
           "habqdll_logic.sv"]
TOP = "habqdll_logic"


def build(outdir, preset_code=121, preset_band=0, preset_regulator=0):
    """Compile with Icarus and return the path of the .vvp file."""
    preset_code = int(preset_code)
    preset_band = int(preset_band)
    preset_regulator = int(preset_regulator)
    if preset_regulator not in (0, 1):
        raise ValueError(f"preset regulator {preset_regulator} is neither 0 nor 1")
    if not 0 <= preset_code <= 127:
        raise ValueError(f"preset code {preset_code} is outside 0 to 127")
    if not 0 <= preset_band <= 3:
        raise ValueError(f"preset band {preset_band} is outside 0 to 3")

    outdir = Path(outdir).resolve()
    outdir.mkdir(parents=True, exist_ok=True)
    target = outdir / f"{TOP}_c{preset_code}_b{preset_band}_r{preset_regulator}.vvp"
    command = ["iverilog", "-g2012", "-s", TOP, "-o", str(target),
               f"-P{TOP}.PRESET_CODE={preset_code}", f"-P{TOP}.PRESET_BAND={preset_band}", f"-P{TOP}.PRESET_REGULATOR={preset_regulator}"]
    command += [str(RTL / name) for name in SOURCES]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0 or not target.exists():
        raise RuntimeError(f"iverilog failed:\n{result.stdout}{result.stderr}")
    return target


def main(argv):
    if len(argv) != 4:
        print("usage: build.py OUTDIR PRESET_CODE PRESET_BAND", file=sys.stderr)
        return 2
    try:
        print(build(argv[1], argv[2], argv[3]))
    except (ValueError, RuntimeError) as error:
        print(error, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
