#!/usr/bin/env python3
"""Compile the logic for d_cosim: build.py OUTDIR PRESET_CODE PRESET_BAND prints the .vvp path."""

import subprocess
import sys
from pathlib import Path

RTL = Path(__file__).resolve().parent
SOURCES = ["dac_decode.sv", "pi_decode.sv", "band_decode.sv", "detect_decode.sv", "integrator.sv", "regs.sv",
           "habqdll_logic.sv"]
TOP = "habqdll_logic"


RANGES = {"code": (0, 127), "band": (0, 3), "regulator": (0, 1), "trim": (0, 127), "htrim": (0, 31),
          "dtrim": (0, 31), "window": (1, 255)}


def build(outdir, preset_code=121, preset_band=0, preset_regulator=0, trim=64, htrim=16, dtrim=16, window=64):
    """Compile with Icarus and return the path of the .vvp file."""
    values = {"code": preset_code, "band": preset_band, "regulator": preset_regulator, "trim": trim,
              "htrim": htrim, "dtrim": dtrim, "window": window}
    for name, value in values.items():
        low, high = RANGES[name]
        values[name] = int(value)
        if not low <= values[name] <= high:
            raise ValueError(f"preset {name} {value} is outside {low} to {high}")

    outdir = Path(outdir).resolve()
    outdir.mkdir(parents=True, exist_ok=True)
    stem = "_".join(f"{name[0]}{values[name]}" for name in ("code", "band", "regulator"))
    stem += "_" + "_".join(f"{name}{values[name]}" for name in ("trim", "htrim", "dtrim", "window"))
    target = outdir / f"{TOP}_{stem}.vvp"
    parameters = {"PRESET_CODE": "code", "PRESET_BAND": "band", "PRESET_REGULATOR": "regulator",
                  "PRESET_TRIM": "trim", "PRESET_HTRIM": "htrim", "PRESET_DTRIM": "dtrim",
                  "PRESET_WINDOW": "window"}
    command = ["iverilog", "-g2012", "-s", TOP, "-o", str(target)]
    command += [f"-P{TOP}.{parameter}={values[name]}" for parameter, name in parameters.items()]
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
