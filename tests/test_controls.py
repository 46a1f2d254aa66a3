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
    assert controls.trim_bits(32)["T5"] == 1 and controls.trim_bits(32)["T0"] == 0


def test_out_of_range_fails():
    for call, value in [(controls.dac_selects, 128), (controls.band_bits, 4),
                        (controls.pi_selects, -1), (controls.trim_bits, 64)]:
        with pytest.raises(ValueError):
            call(value)
