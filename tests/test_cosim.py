import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import cosim  # noqa: E402


def vectors(lines, instance):
    """The port vectors of one XSPICE instance, joined over its continuation lines."""
    text = []
    inside = False
    for line in lines:
        if line.startswith(f"A{instance} "):
            inside = True
            text.append(line[len(instance) + 2:])
        elif inside and line.startswith("+"):
            text.append(line[1:])
        elif inside:
            break
    groups = re.findall(r"\[([^\]]*)\]", " ".join(text))
    return [group.split() for group in groups]


@pytest.fixture
def lines(tmp_path):
    vvp = tmp_path / "logic.vvp"
    vvp.write_text("stand-in")
    return cosim.logic_lines(vvp, "lg")


def test_port_counts_match_the_module():
    assert len(cosim.INPUTS) == 5 + 4 + 8 + 1
    assert len(cosim.OUTPUTS) == 7 + 17 + 9 + 3 + 7 + 1 + 3 + 3 + 1 + 5 + 5 + 1 + 7 + 16 + 32 + 2 + 8
    assert len(set(cosim.OUTPUTS)) == len(cosim.OUTPUTS)


def test_vectors_put_the_most_significant_bit_first():
    outputs = cosim.OUTPUTS
    assert outputs.index("DAC6") < outputs.index("DAC0")
    assert outputs.index("SB16") == outputs.index("SB0") - 16
    assert outputs[outputs.index("T6"):outputs.index("T0") + 1] == [f"T{k}" for k in range(6, -1, -1)]
    assert outputs[outputs.index("TMODE"):outputs.index("LDO_EN") + 1] == (
        ["TMODE", "LS2", "LS1", "LS0", "RS2", "RS1", "RS0", "DM"]
        + [f"HT{k}" for k in range(4, -1, -1)] + [f"DT{k}" for k in range(4, -1, -1)] + ["LDO_EN"])
    assert outputs.index("BT3") < outputs.index("BT1")
    assert cosim.INPUTS[5:9] == ["REG_ADDR3", "REG_ADDR2", "REG_ADDR1", "REG_ADDR0"]


def test_bridges_carry_port_names(lines):
    analog_in, digital_in = vectors(lines, "lg_in")
    assert analog_in[:-1] == cosim.INPUTS and digital_in[0] == "lg_ckdiv"
    core_in, core_out = vectors(lines, "lg_core")
    assert len(core_in) == len(cosim.INPUTS) and len(core_out) == len(cosim.OUTPUTS)
    assert core_in[1] == "lg_reset"
    digital_out, analog_out = vectors(lines, "lg_out")
    assert digital_out == core_out and analog_out == cosim.OUTPUTS
    for name in ["SB0", "SB16", "FB8", "BT1", "T0", "T6", "TMODE", "LS0", "RS2", "DM", "HT4", "DT0",
                 "LDO_EN", "PA0", "PBB3", "W15",
                 "WB0", "LOCK", "ERROR"]:
        assert name in analog_out


def test_every_delay_is_set(lines):
    text = "\n".join(lines)
    assert re.search(r"d_cosim .*delay=1p", text)
    assert "rise_delay=1p fall_delay=1p" in text
    assert "t_rise=2e-11 t_fall=2e-11" in text
    assert "out_high={vdd}" in text
    assert ".options noinit" in text


def test_missing_logic_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        cosim.logic_lines(tmp_path / "absent.vvp")


def test_idle_register_bus_is_held_low(lines):
    sources = [line for line in lines if line.startswith("Vlg_reg_")]
    assert len(sources) == 13
    assert all(line.endswith(" 0 0") for line in sources)


def test_register_write_levels():
    sources = {line.split()[1]: line for line in cosim.register_sources("x", [(4e-9, 5, 0x81)])}
    assert "PWL" in sources["REG_WE"]
    assert "PWL" in sources["REG_ADDR0"] and "PWL" in sources["REG_ADDR2"]
    assert sources["REG_ADDR1"].endswith(" 0 0")
    assert "PWL" in sources["REG_WDATA7"] and "PWL" in sources["REG_WDATA0"]
    assert sources["REG_WDATA1"].endswith(" 0 0")
    points = re.search(r"PWL\((.*)\)", sources["REG_WE"]).group(1).split()
    times = [float(value) for value in points[0::2]]
    assert times == sorted(times)
    assert times[1] == pytest.approx(4e-9) and times[-1] == pytest.approx(14e-9)


@pytest.mark.parametrize("writes", [[(4e-9, 16, 0)], [(4e-9, 1, 256)], [(0, 1, 1)],
                                    [(4e-9, 1, 1), (10e-9, 2, 2)]])
def test_register_writes_that_cannot_be_driven_fail(writes):
    with pytest.raises(ValueError):
        cosim.register_sources("x", writes)


def test_logic_is_named_relative_to_the_run_folder(tmp_path):
    folder = tmp_path / "Run"
    (folder / "rtl").mkdir(parents=True)
    vvp = folder / "rtl" / "logic.vvp"
    vvp.write_text("stand-in")
    text = "\n".join(cosim.logic_lines(vvp, "lg", base=folder))
    assert 'sim_args=["rtl/logic.vvp"]' in text
    # ngspice lowercases the argument, so a capital letter in it would point at another file
    with pytest.raises(ValueError):
        cosim.logic_lines(vvp, "lg")


def test_reset_values_hold_the_outputs_that_reset_high(tmp_path):
    vvp = tmp_path / "logic.vvp"
    vvp.write_text("stand-in")
    bits = "".join("1" if name in ("SB3", "LDO_EN", "W0") else "0" for name in cosim.OUTPUTS)
    lines = cosim.logic_lines(vvp, "lg", reset_bits=bits)
    held = [line for line in lines if line.startswith("Alg_hold_")]
    assert len(held) == 3
    assert any("[lg_sb3 lg_power_on_d] lg_sb3_h" in line for line in held)
    digital_out, analog_out = vectors(lines, "lg_out")
    assert digital_out[cosim.OUTPUTS.index("LDO_EN")] == "lg_ldo_en_h"
    assert digital_out[cosim.OUTPUTS.index("SB4")] == "lg_sb4"
    assert analog_out == [f"lg_{name.lower()}_a" for name in cosim.OUTPUTS]
    # every output reaches its port through the edge RC, whose capacitor starts at the reset value
    assert "Rlg_sb3 lg_sb3_a SB3 500" in lines
    starts = " ".join(line for line in lines if line.startswith(".ic "))
    assert "v(SB3)={vdd}" in starts and "v(LDO_EN)={vdd}" in starts and "v(SB4)=0" in starts
    assert starts.count("v(") == len(cosim.OUTPUTS)
    power_on = next(line for line in lines if line.startswith("Vlg_power_on "))
    assert "4e-11" in power_on


@pytest.mark.parametrize("bits", ["1" * 10, "2" * len(cosim.OUTPUTS), "x" + "0" * (len(cosim.OUTPUTS) - 1)])
def test_garbled_reset_values_fail(tmp_path, bits):
    vvp = tmp_path / "logic.vvp"
    vvp.write_text("stand-in")
    with pytest.raises(ValueError):
        cosim.logic_lines(vvp, "lg", reset_bits=bits)
