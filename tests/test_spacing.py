import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import spacing  # noqa: E402
from habqdll import mismatch, netlist  # noqa: E402
from habqdll.measure import MeasureError  # noqa: E402

PERIOD = spacing.PERIOD
CASES = ROOT / "tests" / "cases"


def square(t, delay, high=PERIOD / 2, level=0.4, edge=10e-12):
    """A trapezoid clock from 0 to level, rising at delay + n * PERIOD."""
    phase = np.mod(t - delay, PERIOD)
    rise = np.clip(phase / edge, 0, 1)
    fall = np.clip((phase - high) / edge, 0, 1)
    return level * (rise - fall)


def taps(offsets, highs=None, cycles=8, level=0.4):
    t = np.arange(0, cycles * PERIOD, 0.25e-12)
    highs = highs or [PERIOD / 2] * 8
    waves = {f"P{k}": square(t, offsets[k], highs[k], level) for k in range(8)}
    return t, waves


def test_even_taps_give_an_eighth():
    t, waves = taps([k * PERIOD / 8 for k in range(8)])
    for edge in ("rise", "fall"):
        values = spacing.spacings(t, waves, 0.2, edge, 4)
        assert values == pytest.approx(np.full(8, PERIOD / 8), abs=1e-15)


def test_late_tap_moves_two_spacings_in_opposite_senses():
    offsets = [k * PERIOD / 8 for k in range(8)]
    offsets[2] += 3e-12
    t, waves = taps(offsets)
    values = spacing.spacings(t, waves, 0.2, "rise", 4) - PERIOD / 8
    assert values[1] == pytest.approx(3e-12, abs=1e-15)
    assert values[2] == pytest.approx(-3e-12, abs=1e-15)
    assert np.delete(values, [1, 2]) == pytest.approx(np.zeros(6), abs=1e-15)


def test_short_high_time_shows_on_falling_edges_only():
    highs = [PERIOD / 2] * 8
    highs[5] -= 2e-12
    t, waves = taps([k * PERIOD / 8 for k in range(8)], highs)
    rise = spacing.spacings(t, waves, 0.2, "rise", 4) - PERIOD / 8
    fall = spacing.spacings(t, waves, 0.2, "fall", 4) - PERIOD / 8
    assert rise == pytest.approx(np.zeros(8), abs=1e-15)
    assert fall[4] == pytest.approx(-2e-12, abs=1e-15)
    assert fall[5] == pytest.approx(2e-12, abs=1e-15)


def test_missing_edges_fail():
    t, waves = taps([k * PERIOD / 8 for k in range(8)], cycles=3)
    with pytest.raises(MeasureError):
        spacing.spacings(t, waves, 0.2, "rise", 4)
    waves["P3"] = np.zeros_like(t)
    with pytest.raises(MeasureError):
        spacing.spacings(t, waves, 0.2, "rise", 1)


def test_pair_delay_averages_both_crossings():
    t = np.arange(0, 8 * PERIOD, 0.25e-12)
    first = (square(t, 0.0), square(t, PERIOD / 2))
    # the second pair rises 80 ps after the first and falls 76 ps after it
    second = (square(t, 80e-12, PERIOD / 2 - 4e-12), square(t, 80e-12 + PERIOD / 2 - 4e-12, PERIOD / 2 + 4e-12))
    delay, spread = spacing.pair_delay(t, first, second, 4)
    assert delay == pytest.approx(78e-12, abs=0.05e-12)
    assert spread < 0.05e-12
    swapped, _ = spacing.pair_delay(t, second, first, 4)
    assert swapped == pytest.approx(PERIOD - 78e-12, abs=0.05e-12)


@pytest.mark.parametrize("error", [3e-12, -3e-12])
def test_pair_high_time_reads_the_crossing_duty_in_both_signs(error):
    t = np.arange(0, 8 * PERIOD, 0.25e-12)
    high = PERIOD / 2 + error
    plus = square(t, 0.0, high)
    minus = square(t, high, PERIOD - high)
    assert spacing.pair_high_time(t, plus, minus, 4) == pytest.approx(error, abs=0.05e-12)
    assert spacing.pair_high_time(t, minus, plus, 4) == pytest.approx(-error, abs=0.05e-12)


def test_worst_error_takes_the_larger_of_single_and_spread():
    steady = np.array([[1.0, 0.1], [1.0, -0.1], [1.0, 0.1], [1.0, -0.1]]) * 1e-12
    # |mean| + 3 sigma of the first column is 1.0 ps, the spread of the second 0.35 ps
    assert spacing.worst_error(steady) == pytest.approx(1.0e-12, rel=1e-9)
    wide = np.array([[0.0, 2.0], [0.0, -2.0], [0.0, 2.0], [0.0, -2.0]]) * 1e-12
    assert spacing.worst_error(wide) == pytest.approx(3 * np.std([2, -2, 2, -2], ddof=1) * 1e-12, rel=1e-9)


def test_worst_error_does_not_depend_on_the_order():
    errors = np.array([[0.5, -2.5], [0.2, 0.3], [-0.1, 0.4]]) * 1e-12
    assert spacing.worst_error(errors) == pytest.approx(spacing.worst_error(errors[::-1, ::-1]), rel=1e-12)
    single = np.array([[4.0, 0.0], [4.0, 0.0]]) * 1e-12
    assert spacing.worst_error(single) == pytest.approx(4e-12)
    assert spacing.worst_error(-single) == pytest.approx(4e-12)


def test_worst_error_needs_seeds_and_values():
    with pytest.raises(MeasureError):
        spacing.worst_error(np.ones((1, 16)))
    with pytest.raises(MeasureError):
        spacing.worst_error(np.array([[1.0, np.nan], [1.0, 2.0]]))


def test_trim_solution_inverts_a_known_response():
    jacobian = np.array([[-0.4e-9, 0.0, 0.05e-12], [0.0, 0.3e-12, 0.0], [0.0, 0.02e-12, 0.25e-12]])
    step = np.array([0.004, -3.0, 5.0])
    base = np.array([78.125e-12, 0.0, 0.0]) - jacobian @ step
    assert spacing.trim_solution(base, jacobian, spacing.TARGETS) == pytest.approx(step, rel=1e-9)


@pytest.mark.parametrize("sign", [1, -1])
def test_trim_solution_follows_the_sign_of_the_error(sign):
    jacobian = np.diag([-0.4e-9, 0.3e-12, 0.25e-12])
    base = np.array([78.125e-12, sign * 1.5e-12, sign * 1.0e-12])
    step = spacing.trim_solution(base, jacobian, spacing.TARGETS)
    assert step[1] == pytest.approx(-sign * 5.0)
    assert step[2] == pytest.approx(-sign * 4.0)


def test_trim_solution_refuses_a_singular_response():
    with pytest.raises(MeasureError):
        spacing.trim_solution([0, 0, 0], np.zeros((3, 3)), spacing.TARGETS)
    with pytest.raises(MeasureError):
        spacing.trim_solution([0, 0], np.eye(2), spacing.TARGETS)


def test_vref_for_moves_toward_quadrature():
    slope = -0.4e-12 / 1e-3
    assert spacing.vref_for(80.125e-12, 0.45, slope) == pytest.approx(0.455)
    assert spacing.vref_for(76.125e-12, 0.45, slope) == pytest.approx(0.445)
    with pytest.raises(MeasureError):
        spacing.vref_for(80e-12, 0.45, -slope)


def test_trim_levels_are_binary_and_bounded():
    assert spacing.trim_levels("HT", 16) == {"HT0": 0, "HT1": 0, "HT2": 0, "HT3": 0, "HT4": 1}
    assert spacing.trim_levels("DT", 5) == {"DT0": 1, "DT1": 0, "DT2": 1, "DT3": 0, "DT4": 0}
    with pytest.raises(ValueError):
        spacing.trim_levels("HT", 32)


def test_rawfile_state_reads_the_last_point():
    state = spacing.read_raw_state(CASES / "spacing_state_ascii.txt")
    assert state == {"vreg": pytest.approx(0.452), "xldo.pg": pytest.approx(0.21), "p2": pytest.approx(0.0)}


def test_garbled_or_missing_rawfile_fails(tmp_path):
    bad = tmp_path / "bad.raw"
    bad.write_text((CASES / "spacing_state_ascii.txt").read_text().replace("0.452", "x"))
    with pytest.raises(MeasureError):
        spacing.read_raw_state(bad)
    short = tmp_path / "short.raw"
    short.write_text("\n".join((CASES / "spacing_state_ascii.txt").read_text().splitlines()[:-2]))
    with pytest.raises(MeasureError):
        spacing.read_raw_state(short)
    with pytest.raises(MeasureError):
        spacing.read_raw_state(tmp_path / "none.raw")


def test_rerun_needs_a_kept_state(tmp_path):
    line = spacing.Line(tmp_path, ROOT / "spice", 1)
    with pytest.raises(MeasureError):
        line.rerun({"seed": 3, "vref": 0.455, "scale": 1.0, "lock": 78e-12}, 0.456, 18, 14)


def test_figures_refuse_a_dead_supply():
    t, waves = taps([k * PERIOD / 8 for k in range(8)], level=0.05)
    waves.update(L=waves["P0"], LB=waves["P4"], VREGL=np.full_like(t, 0.05),
                 ILINE=np.zeros_like(t), IRX=np.zeros_like(t))
    with pytest.raises(MeasureError):
        spacing.figures(t, waves)


def test_mismatch_copies_draw_per_instance_with_fixed_seeds():
    text = """.subckt leaf A B VSS
N1 A B VSS VSS nmos_lvt nfin=2
N2 B A VSS VSS nmos_lvt nfin=8
.ends
.subckt top A B VSS
X1 A B VSS leaf
X2 B A VSS leaf
.ends
"""
    cells = netlist.subcircuits([text])
    lines, name = mismatch.copies(cells, "top", "s1", np.random.default_rng(1))
    again, _ = mismatch.copies(cells, "top", "s1", np.random.default_rng(1))
    assert lines == again
    assert name == "top_s1"
    offsets = [float(line.split("delvtrand=")[1]) for line in lines if "delvtrand" in line]
    assert len(offsets) == 4 and len(set(offsets)) == 4
    draws = np.random.default_rng(1).standard_normal(4)
    assert offsets[0] == pytest.approx(0.015 * draws[0], rel=1e-5)
    assert offsets[1] == pytest.approx(0.0075 * draws[1], rel=1e-5)
    assert sum(line.startswith(".subckt leaf_s1") for line in lines) == 2
    quiet, _ = mismatch.copies(cells, "top", "s0", np.random.default_rng(1), scale=0.0)
    assert all(float(line.split("delvtrand=")[1]) == 0 for line in quiet if "delvtrand" in line)


def test_mismatch_copies_need_fins_and_known_cells():
    cells = netlist.subcircuits([".subckt leaf A VSS\nN1 A A VSS VSS nmos_lvt\n.ends\n"])
    with pytest.raises(mismatch.MismatchError):
        mismatch.copies(cells, "leaf", "s1", np.random.default_rng(1))
    with pytest.raises(mismatch.MismatchError):
        mismatch.copies(cells, "other", "s1", np.random.default_rng(1))


def test_the_mixer_input_copies_match_the_mixer():
    text = (Path(__file__).resolve().parent.parent / "spice" / "mixer.sp").read_text()
    fins = {line.split()[0]: int(line.split("nfin=")[1]) for line in text.splitlines()
            if line.split()[:1] and line.split()[0] in ("NLIA", "NLIAP", "NRIA", "NRIAP")}
    assert fins == dict.fromkeys(("NLIA", "NLIAP", "NRIA", "NRIAP"), spacing.MIXER_INPUT_FINS)
