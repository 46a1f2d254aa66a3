import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import reset  # noqa: E402

CLEAN = """samples = 40
releases = 2
states = 9
reset bench done
"""


def copy_rtl(tmp_path, name, old, new):
    rtl = tmp_path / "rtl"
    shutil.copytree(ROOT / "rtl", rtl, ignore=shutil.ignore_patterns("__pycache__"))
    source = (rtl / name).read_text()
    assert source.count(old) == 1
    (rtl / name).write_text(source.replace(old, new))
    return rtl


def short_run(tmp_path, rtl=reset.ROOT / "rtl", presets=None, cycles=600):
    rows = reset.stimulus(np.random.default_rng(reset.SEED), cycles)
    folder = tmp_path / "run"
    folder.mkdir()
    return reset.measure(folder, presets or reset.BUILDS["cold"], rows, rtl)


def test_parse_reads_counts_states_and_unknown_bits():
    samples, released, visited, unknown = reset.parse(CLEAN.replace("reset bench done",
                                                                    "unknown 3\nunknown 0\nunknown 3\nreset bench done"))
    assert (samples, released) == (40, 2)
    assert visited == ["regulator_up", "acquire"]
    assert unknown == [0, 3]


def test_bit_names_count_from_the_last_port():
    assert reset.bit_name(0) == "REG_RDATA0"
    assert reset.bit_name(len(reset.OUTPUTS) - 1) == "DAC6"
    assert reset.bit_name(9) == "LOCK" and reset.bit_name(8) == "ERROR"


@pytest.mark.parametrize("text", [
    "",
    CLEAN.replace("reset bench done\n", ""),
    CLEAN.replace("releases = 2\n", ""),
    CLEAN.replace("samples = 40", "samples = forty"),
    CLEAN.replace("samples = 40", "samples = 0"),
    CLEAN.replace("releases = 2", "releases = 0"),
    CLEAN + "unknown 1\n",
    CLEAN.replace("reset bench done", "unknown 999\nreset bench done"),
    CLEAN.replace("states = 9", "states = 9\nsamples = 41"),
    "VCD warning: something\n" + CLEAN,
])
def test_parse_fails_on_garbled_output(text):
    with pytest.raises(reset.ResetBenchError):
        reset.parse(text)


def test_stimulus_is_fixed_by_its_seed_and_asserts_reset_first():
    first = reset.stimulus(np.random.default_rng(reset.SEED), 3000)
    second = reset.stimulus(np.random.default_rng(reset.SEED), 3000)
    assert first == second
    assert first[0][6] == 1
    released = [index for index, row in enumerate(first) if row[6] == 0]
    assert reset.releases(first) == len(released) >= 2
    # each release is followed by a short regulator wait
    assert all(first[index + 1][3:6] == (1, reset.WAIT, 1) for index in released)
    asserted = [index for index, row in enumerate(first) if row[6] == 1]
    gaps = np.diff(asserted)
    assert gaps.min() >= reset.RESET_GAP[0] and gaps.max() <= reset.RESET_GAP[1] + reset.RESET_LENGTH[1]


def test_clean_logic_has_no_unknown_output(tmp_path):
    samples, released, visited, unknown = short_run(tmp_path)
    assert unknown == [] and released >= 1 and samples > 1000
    assert "regulator_up" in visited


def test_planted_unknowns_are_counted_exactly(tmp_path):
    # deliberate test bug: TMODE driven to X and DM left floating, neither read back by the registers
    rtl = copy_rtl(tmp_path, "habqdll_logic.sv", """        .dm    (DM),
        .tmode (TMODE)""", """        .dm    (),
        .tmode ()""")
    source = (rtl / "habqdll_logic.sv").read_text()
    (rtl / "habqdll_logic.sv").write_text(source.replace("    assign status     =", "    assign TMODE = 1'bx;\n"
                                                         "    assign DM = 1'bz;\n    assign status     ="))
    _, _, _, unknown = short_run(tmp_path, rtl)
    assert [reset.bit_name(index) for index in unknown] == ["DM", "TMODE"]


def test_flop_without_reset_is_counted(tmp_path):
    # deliberate test bug: the interpolator code register keeps no reset value
    rtl = copy_rtl(tmp_path, "regs.sv", "            pi_code     <= 7'd0;\n", "")
    _, _, _, unknown = short_run(tmp_path, rtl)
    names = {reset.bit_name(index) for index in unknown}
    assert {f"PI{bit}" for bit in range(7)} <= names
    assert {f"W{bit}" for bit in range(16)} <= names


def test_a_logic_that_does_not_compile_fails(tmp_path):
    rtl = copy_rtl(tmp_path, "regs.sv", "endmodule", "")
    with pytest.raises(reset.ResetBenchError):
        short_run(tmp_path, rtl)


def test_missing_stimulus_fails(tmp_path):
    target = reset.compile_bench(tmp_path, reset.BUILDS["cold"])
    with pytest.raises(reset.ResetBenchError):
        reset.run_bench(tmp_path, target)


def test_bench_prints_its_figures(tmp_path):
    environment = dict(os.environ, HABQDLL_CORNER="tt", SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "reset.py")], capture_output=True, text=True,
                            env=environment, cwd=ROOT, timeout=300)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert "unknown_outputs = 0" in lines
    cases = [int(line.split("=")[1]) for line in lines if line.startswith("reset_cases = ")]
    assert len(cases) == 1 and cases[0] >= 10
    assert any(line.startswith("cpu_total_s = ") for line in lines)
