import subprocess

import pytest

from habqdll import controls

ROOT = __import__("pathlib").Path(__file__).resolve().parent.parent


def bits(levels, name, width):
    return "".join(str(levels[f"{name}{k}"]) for k in range(width - 1, -1, -1))


@pytest.fixture(scope="module")
def decoded(tmp_path_factory):
    folder = tmp_path_factory.mktemp("controls")
    binary = folder / "tb.vvp"
    sources = [ROOT / "tests/cases/tb_controls.sv", ROOT / "rtl/dac_decode.sv", ROOT / "rtl/pi_decode.sv"]
    subprocess.run(["iverilog", "-g2012", "-s", "tb_controls", "-o", str(binary), *map(str, sources)], check=True)
    out = subprocess.run(["vvp", "-n", str(binary)], check=True, capture_output=True, text=True).stdout
    rows = [line.split() for line in out.splitlines() if line[:1].isdigit()]
    assert len(rows) == 128
    return rows


def test_static_levels_match_the_logic_for_every_code(decoded):
    for row in decoded:
        code = int(row[0])
        dac = controls.dac_selects(code)
        pi = controls.pi_selects(code)
        assert row[1] == bits(dac, "SB", 17), code
        assert row[2] == bits(dac, "FB", 9), code
        assert row[3:9] == [bits(pi, "PA", 4), bits(pi, "PAB", 4), bits(pi, "PB", 4),
                            bits(pi, "PBB", 4), bits(pi, "W", 16), bits(pi, "WB", 16)], code


def test_known_codes():
    levels = controls.dac_selects(13)
    assert [k for k in range(17) if levels[f"SB{k}"] == 0] == [1, 2]
    assert [j for j in range(9) if levels[f"FB{j}"] == 0] == [3]
    assert controls.band_bits(2) == {"BT1": 1, "BT2": 1, "BT3": 0}
    assert controls.trim_bits(64) == {"T0": 0, "T1": 0, "T2": 0, "T3": 0, "T4": 0, "T5": 0, "T6": 1}
    assert controls.trim_bits(5)["T0"] == 1 and controls.trim_bits(5)["T2"] == 1 and controls.trim_bits(5)["T1"] == 0
    assert controls.line_trim_bits("HT", 16) == {"HT0": 0, "HT1": 0, "HT2": 0, "HT3": 0, "HT4": 1}
    assert controls.line_trim_bits("DT", 3) == {"DT0": 1, "DT1": 1, "DT2": 0, "DT3": 0, "DT4": 0}


def test_out_of_range_fails():
    for call, value in [(controls.dac_selects, 128), (controls.band_bits, 4),
                        (controls.pi_selects, -1), (controls.trim_bits, 128), (controls.trim_bits, -1),
                        (controls.detector_selects, "quadrature")]:
        with pytest.raises(ValueError):
            call(value)
    for prefix, value in [("HT", 32), ("DT", -1), ("XT", 3)]:
        with pytest.raises(ValueError):
            controls.line_trim_bits(prefix, value)


def test_detector_modes_match_the_logic(tmp_path):
    binary = tmp_path / "tb_detect.vvp"
    sources = [ROOT / "tests/cases/tb_detect.sv", ROOT / "rtl/detect_decode.sv"]
    subprocess.run(["iverilog", "-g2012", "-s", "tb_detect", "-o", str(binary), *map(str, sources)], check=True)
    out = subprocess.run(["vvp", "-n", str(binary)], check=True, capture_output=True, text=True).stdout
    rows = {int(row[0]): row[1:] for row in (line.split() for line in out.splitlines() if line[:1].isdigit())}
    assert len(rows) == 8
    for mode, (code, *_) in controls.DETECTOR_MODES.items():
        levels = controls.detector_selects(mode)
        assert rows[code] == [bits(levels, "LS", 3), bits(levels, "RS", 3), str(levels["DM"]),
                              str(levels["TMODE"])], mode
    # the unused code decodes as normal
    assert rows[7] == rows[0]


def test_detector_modes_in_known_cases():
    swap = controls.detector_selects("swap")
    assert (swap["LS1"], swap["RS0"], swap["LS0"], swap["RS1"]) == (1, 1, 0, 0)
    duty = controls.detector_selects("duty_p4")
    assert duty["LS2"] == 1 and duty["DM"] == 1 and duty["TMODE"] == 0
    offset = controls.detector_selects("offset_swap")
    assert offset["TMODE"] == 1 and offset["LS1"] == 1 and offset["RS0"] == 1
    levels = controls.reset_state(40, 1)
    assert levels["T6"] == 1 and levels["HT4"] == 1 and levels["DT4"] == 1 and levels["LS0"] == 1
