#!/usr/bin/env python3
"""Reset test of the logic in Icarus: random inputs, random register writes and asynchronous resets.

Every output bit is sampled twice a CKDIV cycle from the first reset release on, and as each later
reset is asserted. The figure is the number of output bits that read X or Z at one or more of those
samples, in either of the two builds.
"""

import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "rtl"))

from habqdll.ngspice import workdir  # noqa: E402
from build import SOURCES, TOP_INSTANCE, TOP_PARAMETERS, parameters  # noqa: E402
from cosim import OUTPUTS  # noqa: E402

SEED = 4711
CYCLES = 8000
WRITE_CHANCE = 0.05
# a reset is asserted for 1 to 4 cycles, 400 to 1500 cycles apart
RESET_GAP = (400, 1500)
RESET_LENGTH = (1, 4)
WAIT = 0x8

# the cold start and the preset of the transistor loop run
BUILDS = {"cold": parameters(121, 0), "acquire": parameters(40, 2, preset_regulator=1, trim=70, htrim=9,
                                                                 dtrim=23, window=16)}

TESTBENCH = r"""
`timescale 1ns / 1ps

module reset_bench #(
TOP_PARAMETERS
);

TOP_INSTANCE

    localparam int WIDTH = WIDTH_VALUE;
    logic [WIDTH-1:0] outputs;
    logic [WIDTH-1:0] unknown = '0;
    integer handle, status, cycle, samples, releases, started, states;
    integer cmp, s45, s135, write, address, data, reset, phase;

    assign outputs = {DAC, SB, FB, BT, TRIM, TMODE, LS, RS, DM, HTRIM, DTRIM, LDO_EN, PI, PA, PAB, PB, PBB,
                      W, WB, LOCK, ERROR, REG_RDATA};

    always #2.5 CKDIV = ~CKDIV;

    task automatic sample();
        if (started) begin
            samples++;
            states |= 1 << dut.state;
            for (int k = 0; k < WIDTH; k++) begin
                if (outputs[k] === 1'bx || outputs[k] === 1'bz) unknown[k] = 1'b1;
            end
        end
    endtask

    always @(negedge RST_N) begin
        #0.01 sample();
    end

    initial begin
        handle = $fopen("stimulus.txt", "r");
        if (handle == 0) $fatal(1, "no stimulus.txt");
        samples = 0;
        states = 0;
        releases = 0;
        started = 0;
        for (cycle = 0; !$feof(handle); cycle++) begin
            status = $fscanf(handle, "%d %d %d %d %d %d %d %d\n", cmp, s45, s135, write, address, data, reset,
                             phase);
            if (status != 8) $fatal(1, "stimulus line %0d unreadable", cycle);
            @(negedge CKDIV);
            CMP = cmp[0];
            S45 = s45[0];
            S135 = s135[0];
            REG_WE = write[0];
            REG_ADDR = address[3:0];
            REG_WDATA = data[7:0];
            // reset changes land between clock edges, never on one
            if (reset == 1 && RST_N) begin
                #(0.55 * phase + 0.05) RST_N = 1'b0;
            end else if (reset == 0 && !RST_N) begin
                #(0.55 * phase + 0.05) RST_N = 1'b1;
                releases++;
                started = 1;
            end
            @(posedge CKDIV);
            #1 sample();
            #1.4 sample();
        end
        $display("samples = %0d", samples);
        $display("releases = %0d", releases);
        $display("states = %0d", states);
        for (int k = 0; k < WIDTH; k++) begin
            if (unknown[k]) $display("unknown %0d", k);
        end
        $display("reset bench done");
        $finish(0);
    end

endmodule
"""


class ResetBenchError(RuntimeError):
    pass


def stimulus(rng, cycles):
    """Rows of cmp, s45, s135, write, address, data, reset and reset phase, one for every cycle.

    The first row asserts reset. After each release a write of 1 to WAIT shortens the regulator
    wait, so that the sequencer reaches its calibration states within the run.
    """
    rows = []
    next_reset = 0
    reset_left = 0
    after_release = False
    for cycle in range(cycles):
        cmp, s45, s135 = (int(bit) for bit in rng.integers(0, 2, 3))
        write = int(rng.random() < WRITE_CHANCE)
        address, data = int(rng.integers(0, 16)), int(rng.integers(0, 256))
        reset, phase = -1, int(rng.integers(0, 9))
        if cycle == next_reset:
            reset = 1
            reset_left = int(rng.integers(RESET_LENGTH[0], RESET_LENGTH[1] + 1))
            next_reset = cycle + reset_left + int(rng.integers(RESET_GAP[0], RESET_GAP[1] + 1))
        elif reset_left:
            reset_left -= 1
            if reset_left == 0:
                reset = 0
                after_release = True
        elif after_release:
            write, address, data = 1, WAIT, 1
            after_release = False
        rows.append((cmp, s45, s135, write, address, data, reset, phase))
    return rows


def write_stimulus(path, rows):
    path.write_text("".join(" ".join(str(value) for value in row) + "\n" for row in rows))


def releases(rows):
    return sum(1 for row in rows if row[6] == 0)


def compile_bench(folder, presets, rtl=ROOT / "rtl"):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        raise ResetBenchError("Icarus Verilog is not installed")
    bench = folder / "reset_bench.sv"
    bench.write_text(TESTBENCH.replace("WIDTH_VALUE", str(len(OUTPUTS))).replace("TOP_PARAMETERS", TOP_PARAMETERS.strip("\n"))
                     .replace("TOP_INSTANCE", TOP_INSTANCE.strip("\n")))
    target = folder / "reset_bench.vvp"
    command = ["iverilog", "-g2012", "-s", "reset_bench", "-o", str(target)]
    command += [f"-Preset_bench.{name}={value}" for name, value in presets.items()]
    command += [str(bench)] + [str(Path(rtl) / name) for name in SOURCES]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0 or not target.exists():
        raise ResetBenchError(f"iverilog failed:\n{result.stdout}{result.stderr}")
    return target


def run_bench(folder, target):
    try:
        result = subprocess.run(["vvp", "-n", str(target)], capture_output=True, text=True, cwd=folder,
                                timeout=600)
    except subprocess.TimeoutExpired:
        raise ResetBenchError("vvp did not finish in 10 minutes") from None
    if result.returncode != 0:
        raise ResetBenchError(f"vvp failed:\n{result.stdout}{result.stderr}")
    return result.stdout


LINE = re.compile(r"^(samples|releases|states) = (\d+)$|^unknown (\d+)$|^reset bench done$")
STATES = ["regulator_up", "offset_trim", "band_search", "acquire", "swap_trim", "half_line_trim", "duty_trim",
          "harmonic_check", "track", "bypass"]


def parse(text, width=len(OUTPUTS)):
    """Counts of samples and releases, the states visited and the unknown bit indices; any other line fails."""
    counts = {}
    unknown = set()
    done = False
    for line in text.splitlines():
        line = line.strip()
        if not line:
            continue
        match = LINE.match(line)
        if match is None:
            raise ResetBenchError(f"unparsed line: {line!r}")
        if done:
            raise ResetBenchError(f"output after the end of the run: {line!r}")
        if match.group(1):
            if match.group(1) in counts:
                raise ResetBenchError(f"{match.group(1)} printed twice")
            counts[match.group(1)] = int(match.group(2))
        elif match.group(3):
            index = int(match.group(3))
            if not 0 <= index < width:
                raise ResetBenchError(f"unknown bit {index} is outside the {width} outputs")
            unknown.add(index)
        else:
            done = True
    if not done or set(counts) != {"samples", "releases", "states"}:
        raise ResetBenchError("the run did not finish")
    if counts["samples"] == 0 or counts["releases"] == 0:
        raise ResetBenchError("no sample after a reset release")
    visited = [name for index, name in enumerate(STATES) if counts["states"] >> index & 1]
    return counts["samples"], counts["releases"], visited, sorted(unknown)


def bit_name(index):
    """Port bit of an index into the output vector, whose bit 0 is the last port's bit 0."""
    return OUTPUTS[len(OUTPUTS) - 1 - index]


def measure(folder, presets, rows, rtl=ROOT / "rtl"):
    write_stimulus(folder / "stimulus.txt", rows)
    target = compile_bench(folder, presets, rtl)
    samples, released, visited, unknown = parse(run_bench(folder, target))
    if released != releases(rows):
        raise ResetBenchError(f"{released} releases seen, {releases(rows)} in the stimulus")
    return samples, released, visited, unknown


def main():
    folder = workdir("reset")
    rng = np.random.default_rng(SEED)
    unknown_bits = set()
    cases = 0
    try:
        for name, presets in BUILDS.items():
            rows = stimulus(rng, CYCLES)
            run_folder = folder / name
            run_folder.mkdir(parents=True, exist_ok=True)
            samples, released, visited, unknown = measure(run_folder, presets, rows)
            print(f"reset: {name} start, {samples} samples, {released} resets, states {' '.join(visited)}, "
                  "unknown bits: " + (" ".join(bit_name(index) for index in unknown) or "none"), file=sys.stderr)
            unknown_bits.update(unknown)
            cases += released
    except ResetBenchError as error:
        print(f"reset: {error}", file=sys.stderr)
        return 1
    print(f"unknown_outputs = {len(unknown_bits)}")
    print(f"reset_cases = {cases}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
