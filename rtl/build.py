#!/usr/bin/env python3
"""Compile the logic for d_cosim: build.py OUTDIR PRESET_CODE PRESET_BAND prints the .vvp path."""

import subprocess
import sys
from pathlib import Path

RTL = Path(__file__).resolve().parent
SOURCES = ["dac_decode.sv", "pi_decode.sv", "band_decode.sv", "detect_decode.sv", "integrator.sv", "vote.sv",
           "search.sv", "sequencer.sv", "regs.sv", "habqdll_logic.sv"]
TOP = "habqdll_logic"


# sequencer state codes and the skip bits of CONTROL[6:2]
STATES = {"cold": 0, "acquire": 3}
SKIP = {"offset": 1, "swap": 2, "half_line": 4, "duty": 8, "harmonic": 16}

# the top's parameters and ports with every input held idle and the top placed as dut, for testbenches
TOP_PARAMETERS = r"""
    parameter logic [6:0] PRESET_CODE = 7'd121,
    parameter logic [1:0] PRESET_BAND = 2'd0,
    parameter logic       PRESET_REGULATOR = 1'b0,
    parameter logic [6:0] PRESET_TRIM = 7'd64,
    parameter logic [4:0] PRESET_HTRIM = 5'd16,
    parameter logic [4:0] PRESET_DTRIM = 5'd16,
    parameter logic [7:0] PRESET_WINDOW = 8'd64,
    parameter logic [3:0] PRESET_STATE = 4'd0,
    parameter logic [4:0] PRESET_SKIP = 5'd0
"""
TOP_INSTANCE = r"""

    logic        CKDIV = 1'b0;
    logic        RST_N = 1'b1;
    logic        CMP = 1'b0;
    logic        S45 = 1'b0;
    logic        S135 = 1'b0;
    logic [3:0]  REG_ADDR = 4'd0;
    logic [7:0]  REG_WDATA = 8'd0;
    logic        REG_WE = 1'b0;
    logic [6:0]  DAC;
    logic [16:0] SB;
    logic [8:0]  FB;
    logic [3:1]  BT;
    logic [6:0]  TRIM;
    logic        TMODE;
    logic [2:0]  LS, RS;
    logic        DM;
    logic [4:0]  HTRIM, DTRIM;
    logic        LDO_EN;
    logic [6:0]  PI;
    logic [3:0]  PA, PAB, PB, PBB;
    logic [15:0] W, WB;
    logic        LOCK;
    logic        ERROR;
    logic [7:0]  REG_RDATA;

    habqdll_logic #(.PRESET_CODE(PRESET_CODE), .PRESET_BAND(PRESET_BAND), .PRESET_REGULATOR(PRESET_REGULATOR),
                    .PRESET_TRIM(PRESET_TRIM), .PRESET_HTRIM(PRESET_HTRIM), .PRESET_DTRIM(PRESET_DTRIM),
                    .PRESET_WINDOW(PRESET_WINDOW), .PRESET_STATE(PRESET_STATE), .PRESET_SKIP(PRESET_SKIP)) dut (.*);
"""

# every output of the top in the order of the concatenation below, most significant bit first; the
# cosim bridges list the same bits in the same order
OUTPUT_VECTORS = ("DAC", "SB", "FB", "BT", "TRIM", "TMODE", "LS", "RS", "DM", "HTRIM", "DTRIM", "LDO_EN", "PI",
                  "PA", "PAB", "PB", "PBB", "W", "WB", "LOCK", "ERROR", "REG_RDATA")
OUTPUT_WIDTH = 127

# prints every output bit of the top while reset is held, after a reset edge that every process sees
RESET_BENCH = r"""
`timescale 1ns / 1ps
module reset_values #(
TOP_PARAMETERS
);
TOP_INSTANCE

    initial begin
        #0.1 RST_N = 1'b0;
        #1 $display("reset_values %b", {OUTPUT_LIST});
        $finish;
    end
endmodule
"""

RANGES = {"code": (0, 127), "band": (0, 3), "regulator": (0, 1), "trim": (0, 127), "htrim": (0, 31),
          "dtrim": (0, 31), "window": (1, 255)}


def parameters(preset_code=121, preset_band=0, preset_regulator=0, trim=64, htrim=16, dtrim=16, window=64,
               start=None):
    """Module parameters of the top for a set of presets, checked against their ranges.

    start is "cold" (regulator up and the whole calibration) or "acquire" (acquire at the preset code
    and band, then the harmonic-lock check and track, with the other calibration steps skipped).
    Without it a preset regulator starts in acquire and an unpowered one cold.
    """
    values = {"code": preset_code, "band": preset_band, "regulator": preset_regulator, "trim": trim,
              "htrim": htrim, "dtrim": dtrim, "window": window}
    for name, value in values.items():
        low, high = RANGES[name]
        values[name] = int(value)
        if not low <= values[name] <= high:
            raise ValueError(f"preset {name} {value} is outside {low} to {high}")
    if start is None:
        start = "acquire" if values["regulator"] == 1 else "cold"
    if start not in STATES:
        raise ValueError(f"start state {start!r} is not one of {', '.join(STATES)}")
    if start == "acquire" and values["regulator"] != 1:
        raise ValueError("an acquire start needs the regulator preset on")
    skip = SKIP["offset"] + SKIP["swap"] + SKIP["half_line"] + SKIP["duty"] if start == "acquire" else 0
    return {"PRESET_CODE": values["code"], "PRESET_BAND": values["band"], "PRESET_REGULATOR": values["regulator"],
            "PRESET_TRIM": values["trim"], "PRESET_HTRIM": values["htrim"], "PRESET_DTRIM": values["dtrim"],
            "PRESET_WINDOW": values["window"], "PRESET_STATE": STATES[start], "PRESET_SKIP": skip}


def build(outdir, preset_code=121, preset_band=0, preset_regulator=0, trim=64, htrim=16, dtrim=16, window=64,
          start=None):
    """Compile with Icarus and return the path of the .vvp file."""
    values = parameters(preset_code, preset_band, preset_regulator, trim, htrim, dtrim, window, start)
    outdir = Path(outdir).resolve()
    outdir.mkdir(parents=True, exist_ok=True)
    stem = (f"c{values['PRESET_CODE']}_b{values['PRESET_BAND']}_r{values['PRESET_REGULATOR']}"
            f"_trim{values['PRESET_TRIM']}_htrim{values['PRESET_HTRIM']}_dtrim{values['PRESET_DTRIM']}"
            f"_window{values['PRESET_WINDOW']}")
    if values["PRESET_STATE"] != STATES["acquire" if values["PRESET_REGULATOR"] == 1 else "cold"]:
        stem += f"_{start}"
    return compile_logic(TOP, outdir / f"{TOP}_{stem}.vvp", values)


def compile_logic(top, target, values, extra=()):
    """Icarus build of the logic's sources (and extra files) with top's parameters set; the .vvp path."""
    command = ["iverilog", "-g2012", "-s", top, "-o", str(target)]
    command += [f"-P{top}.{name}={value}" for name, value in values.items()]
    command += [str(path) for path in extra] + [str(RTL / name) for name in SOURCES]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0 or not target.exists():
        raise RuntimeError(f"iverilog failed on {top}:\n{result.stdout}{result.stderr}")
    return target


def reset_values(outdir, preset_code=121, preset_band=0, preset_regulator=0, trim=64, htrim=16, dtrim=16,
                 window=64, start=None):
    """The top's outputs while reset is held, as a string of OUTPUT_WIDTH bits in OUTPUT_VECTORS order.

    Icarus runs the compiled sources with the presets; an output that is X or Z while reset is held
    is an error, since the analog deck could not start from it.
    """
    values = parameters(preset_code, preset_band, preset_regulator, trim, htrim, dtrim, window, start)
    outdir = Path(outdir).resolve()
    outdir.mkdir(parents=True, exist_ok=True)
    bench = outdir / "reset_values.sv"
    bench.write_text(RESET_BENCH.replace("TOP_PARAMETERS", TOP_PARAMETERS.strip("\n"))
                     .replace("TOP_INSTANCE", TOP_INSTANCE.strip("\n"))
                     .replace("OUTPUT_LIST", ", ".join(OUTPUT_VECTORS)))
    target = compile_logic("reset_values", outdir / "reset_values.vvp", values, [bench])
    result = subprocess.run(["vvp", "-n", str(target)], capture_output=True, text=True, timeout=60)
    found = [line.split()[1] for line in result.stdout.splitlines() if line.startswith("reset_values ")]
    if result.returncode != 0 or len(found) != 1:
        raise RuntimeError(f"the reset bench printed no outputs:\n{result.stdout}{result.stderr}")
    bits = found[0]
    if len(bits) != OUTPUT_WIDTH or set(bits) - {"0", "1"}:
        raise RuntimeError(f"the outputs under reset are not {OUTPUT_WIDTH} known bits: {bits}")
    return bits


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
