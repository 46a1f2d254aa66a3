import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import duty  # noqa: E402

T = duty.PERIOD


def test_clock_pulse_high_time_carries_the_error():
    words = duty.clock_pulse(0.1e-9, 3.0).strip("pulse()").split()
    low, high, delay, rise, fall, width, period = words
    assert (low, high) == ("0", "{vreg}")
    # high time between the half-swing points is the width plus one edge
    assert float(width) + float(rise) == pytest.approx(T / 2 + 3e-12)
    assert float(period) == pytest.approx(T)
    words = duty.clock_pulse(0.1e-9, -3.0, inverted=True).strip("pulse()").split()
    assert (words[0], words[1]) == ("{vreg}", "0")
    assert float(words[5]) + float(words[3]) == pytest.approx(T / 2 - 3e-12)


@pytest.mark.parametrize("gain", [3.2, -3.2])
def test_slope_of_each_polarity_keeps_its_sign(gain):
    levels = {f"D{k}": gain * e + 0.4 for k, e in enumerate(duty.ERRORS_PS)}
    levels.update({f"I{k}": -gain * e - 0.4 for k, e in enumerate(duty.ERRORS_PS)})
    assert duty.slope(levels, "D") == pytest.approx(gain)
    assert duty.slope(levels, "I") == pytest.approx(-gain)


def test_slope_fails_with_a_missing_point():
    levels = {"D0": -9.6, "D2": 9.6}
    with pytest.raises(KeyError):
        duty.slope(levels, "D")


def test_channel_selects_the_inverted_polarity_on_select_two():
    direct = "\n".join(duty.channel("X", "D", 0.0, ("dsel", "mixer"), 0.45))
    inverted = "\n".join(duty.channel("X", "I", 0.0, ("dsel", "mixer"), 0.45))
    assert "VXLS0 XLS0 0 {vdd}" in direct and "VXLS2 XLS2 0 0" in direct
    assert "VXLS2 XLS2 0 {vdd}" in inverted and "VXLS0 XLS0 0 0" in inverted
    assert "VXDM XDM 0 {vdd}" in direct and "VXDM XDM 0 {vdd}" in inverted
    assert all(f"VXRS{k} XRS{k} 0 0" in inverted for k in range(3))



@pytest.mark.parametrize("direct, inverted", [(10.7, -10.3), (10.3, -10.7)])
def test_duty_terms_split_gain_and_buffer_in_both_orders(direct, inverted):
    terms = duty.duty_terms(direct, inverted, 3.0)
    assert terms["gain_mv_per_ps"] == pytest.approx(3.5)
    assert terms["buffer_mv"] == pytest.approx(0.5 * (direct + inverted))
    assert terms["direct_mv"] == direct and terms["inverted_mv"] == inverted


@pytest.mark.parametrize("direct, inverted, error", [(10.5, 10.5, 3.0), (-10.5, -10.5, 3.0), (-10.5, 10.5, 3.0),
                                                     (10.5, -10.5, 0.0)])
def test_duty_terms_fail_on_a_wrong_sign(direct, inverted, error):
    with pytest.raises(duty.MeasureError):
        duty.duty_terms(direct, inverted, error)


def test_renamed_nodes_take_the_seed_channel_names():
    values = {"dd1la": 0.2485, "d1lo": 1.5e-5, "xd1s.lsb0": 0.497, "vd1lm": 0.2485, "sd1p4": 0.2485,
              "d0lo": 0.3, "di1la": 0.1, "vdd": 0.7, "vreg": 0.497}
    renamed = duty.renamed_nodes(values, "D1", "M7D")
    assert renamed == {"dm7dla": 0.2485, "m7dlo": 1.5e-5, "xm7ds.lsb0": 0.497, "vm7dlm": 0.2485, "sm7dp4": 0.2485}


def test_renamed_nodes_name_only_nodes_of_the_seed_channel():
    nominal = duty.channel("I1", "I", 3.0, ("dsel", "mixer"), 0.45)
    seed = duty.channel("M12I", "I", 3.0, ("dsel_s12", "mixer_s12"), 0.45, (0.23, 0.01))
    words = {word.lower() for line in nominal if line[0] not in ".*" for word in line.split()}
    # every word of the channel but its devices' names
    values = {word: 0.1 for word in words if "i1" in word and word[0] not in "nr"}
    renamed = duty.renamed_nodes(values | {"xi1s.dl0a": 0.2}, "I1", "M12I")
    names = {word.lower() for line in seed if line[0] not in ".*" for word in line.split()}
    assert len(renamed) == len(values) + 1
    assert set(node.split(".")[0] for node in renamed) <= names


def test_renamed_nodes_fail_without_a_node_of_the_channel():
    with pytest.raises(duty.MeasureError):
        duty.renamed_nodes({"d0lo": 0.3, "vdd": 0.7}, "D1", "M1D")
    with pytest.raises(duty.MeasureError):
        duty.renamed_nodes({}, "D1", "M1D")


def test_rail_start_replaces_both_mid_rail_offsets():
    from benches import detector
    lines = detector.clock_source("VD0L", "SD0L", "pulse(0 {vreg} 1e-10)", 1)
    lines += detector.clock_source("VD0LB", "SD0LB", "pulse({vreg} 0 1e-10)", -1)
    text = "\n".join(lines)
    assert len(duty.MID_RAIL_START.findall(text)) == 2
    railed = duty.MID_RAIL_START.sub("0", text).splitlines()
    assert railed[1] == "VD0LM VD0LM 0 0" and railed[3] == "VD0LBM VD0LBM 0 0"
    assert railed[0] == lines[0] and railed[2] == lines[2]


def test_rail_start_leaves_other_sources_alone():
    assert not duty.MID_RAIL_START.search("VREG VREG 0 {vreg}\nVX X 0 pwl(0 0 2e-11 {vreg})")


def test_run_writes_the_step_it_is_given_into_its_deck(tmp_path, monkeypatch):
    decks = []

    def capture(text, folder, name):
        decks.append(text)
        raise duty.ngspice.SimulationError("captured")

    monkeypatch.setattr(duty.comparator, "run_deck", capture)
    channels = {"D1": duty.channel("D1", "D", 3.0, ("dsel", "mixer"), 0.45)}
    for step in (duty.SEED_STEP, duty.detector.MISMATCH_STEP):
        with pytest.raises(duty.ngspice.SimulationError):
            duty.run(tmp_path, 0.45, "seeds", channels, [], duty.SEED_STOP, duty.detector.FIT_START, step=step)
    fine, coarse = decks
    assert duty.SEED_STEP == pytest.approx(2e-12) and duty.SEED_STEP < duty.detector.MISMATCH_STEP
    assert f"tran {duty.SEED_STEP:.3e} {duty.SEED_STOP:.4e} 0 {duty.SEED_STEP:.3e}" in fine
    assert f"tran {duty.detector.MISMATCH_STEP:.3e} " in coarse and f"{duty.SEED_STEP:.3e}" not in coarse
