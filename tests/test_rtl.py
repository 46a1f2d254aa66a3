import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "rtl"))

import build  # noqa: E402

CASES = ROOT / "tests" / "cases"
RTL = [ROOT / "rtl" / name for name in build.SOURCES]


def simulate(tmp_path, top, sources, parameters=()):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus Verilog is not installed")
    target = tmp_path / f"{top}.vvp"
    command = ["iverilog", "-g2012", "-s", top, "-o", str(target)]
    command += [f"-P{top}.{name}={value}" for name, value in parameters]
    command += [str(path) for path in sources]
    compiled = subprocess.run(command, capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stderr
    result = subprocess.run(["vvp", "-n", str(target)], capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    return result.stdout


def failures(output):
    found = re.findall(r"^failures = (\d+)$", output, re.MULTILINE)
    assert len(found) == 1, f"testbench did not finish:\n{output}"
    return int(found[0])


def test_integrator_rules(tmp_path):
    output = simulate(tmp_path, "tb_integrator",
                      [CASES / "tb_integrator.sv", ROOT / "rtl" / "integrator.sv"])
    assert failures(output) == 0, output
    assert int(re.search(r"^updates = (\d+)$", output, re.MULTILINE).group(1)) > 100


def test_decoders_every_code(tmp_path):
    output = simulate(tmp_path, "tb_decode", [CASES / "tb_decode.sv"] + RTL[:3])
    assert failures(output) == 0, output
    assert "checked = 128" in output


def test_decoder_bench_catches_a_wrong_fine_order(tmp_path):
    source = (ROOT / "rtl" / "dac_decode.sv").read_text()
    wrong = re.sub(r"assign tap = .*;", "assign tap = {1'b0, fine};", source)
    assert wrong != source
    (tmp_path / "dac_decode.sv").write_text(wrong)
    output = simulate(tmp_path, "tb_decode",
                      [CASES / "tb_decode.sv", tmp_path / "dac_decode.sv"] + RTL[1:3])
    assert failures(output) > 0


@pytest.mark.parametrize("code, band, trims", [(121, 0, (64, 16, 16, 64)), (6, 3, (3, 30, 1, 16))])
def test_top_level_sequence(tmp_path, code, band, trims):
    names = ("PRESET_TRIM", "PRESET_HTRIM", "PRESET_DTRIM", "PRESET_WINDOW")
    output = simulate(tmp_path, "tb_logic", [CASES / "tb_logic.sv"] + RTL,
                      [("PRESET_CODE", code), ("PRESET_BAND", band)] + list(zip(names, trims)))
    assert failures(output) == 0, output


def test_top_level_bench_catches_swapped_port_modes(tmp_path):
    source = (ROOT / "rtl" / "detect_decode.sv").read_text()
    wrong = source.replace("SWAP: begin\n                ls = 3'b010;\n                rs = 3'b001;",
                           "SWAP: begin\n                ls = 3'b001;\n                rs = 3'b010;")
    assert wrong != source
    (tmp_path / "detect_decode.sv").write_text(wrong)
    sources = [tmp_path / "detect_decode.sv" if path.name == "detect_decode.sv" else path for path in RTL]
    output = simulate(tmp_path, "tb_logic", [CASES / "tb_logic.sv"] + sources)
    assert failures(output) > 0


def test_build_places_presets_in_the_name(tmp_path):
    target = build.build(tmp_path, 100, 2)
    assert target.name == "habqdll_logic_c100_b2_r0_trim64_htrim16_dtrim16_window64.vvp"
    target = build.build(tmp_path, 100, 2, 1, trim=70, htrim=3, dtrim=29, window=16)
    assert target.name == "habqdll_logic_c100_b2_r1_trim70_htrim3_dtrim29_window16.vvp"
    assert target.stat().st_size > 0


@pytest.mark.parametrize("code, band", [(128, 0), (-1, 0), (121, 4)])
def test_build_rejects_presets_out_of_range(tmp_path, code, band):
    with pytest.raises(ValueError):
        build.build(tmp_path, code, band)


@pytest.mark.parametrize("preset", [{"trim": 128}, {"htrim": 32}, {"dtrim": -1}, {"window": 0},
                                    {"window": 256}, {"preset_regulator": 2}])
def test_build_rejects_trims_and_window_out_of_range(tmp_path, preset):
    with pytest.raises(ValueError):
        build.build(tmp_path, 64, 1, **preset)


def test_build_script_fails_without_arguments():
    result = subprocess.run([sys.executable, str(ROOT / "rtl" / "build.py")],
                            capture_output=True, text=True)
    assert result.returncode != 0


def test_verilator_lint_is_clean():
    if shutil.which("verilator") is None:
        pytest.fail("Verilator is not installed")
    result = subprocess.run(["verilator", "--lint-only", "-Wall", "--top-module", "habqdll_logic"]
                            + [str(path) for path in RTL], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "%Warning" not in result.stderr
