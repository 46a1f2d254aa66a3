import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import cosim_check as bench  # noqa: E402
from habqdll.measure import MeasureError  # noqa: E402


def codes(decisions, preset, **options):
    return [code for code, _ in bench.reference(decisions, preset, **options)]


def test_acquire_moves_two_codes_until_the_first_reversal_and_cmp_high_goes_down():
    assert codes([1, 1, 1, 0, 1, 0], 121) == [119, 117, 115, 116, 115, 116]
    assert codes([0, 0, 1], 60) == [62, 64, 63]
    assert codes([1, 1, 0], 60, first_step=1) == [59, 58, 59]


def test_track_steps_after_four_then_every_update_after_sixteen():
    entry = [1, 0, 1, 0, 1]
    result = codes(entry + [0] * 18, 60)
    after = result[len(entry):]
    assert after[:3] == [result[len(entry) - 1]] * 3
    assert after[3] == after[2] + 1
    assert after[15] - after[14] == 1 and after[16] - after[15] == 1 and after[17] - after[16] == 1
    assert after[14] - after[3] == 2


def test_clamps_at_both_ends():
    assert codes([1, 1, 1], 1) == [0, 0, 0]
    assert codes([0, 0, 0], 126) == [127, 127, 127]


def test_lock_needs_the_whole_window():
    entry = [1, 0, 1, 0, 1]
    result = bench.reference(entry + [0, 1] * 12, 60, lock_window=16)
    locks = [lock for _, lock in result]
    assert not any(locks[:len(entry) + 15])
    assert locks[len(entry) + 15]


def test_lock_shows_only_after_the_harmonic_check():
    entry = [1, 0, 1, 0, 1]
    locks = [lock for _, lock in bench.reference(entry + [0, 1] * 12, 60, lock_window=2)]
    assert locks.index(True) == len(entry) + bench.HARMONIC_CHECK
    locks = [lock for _, lock in bench.reference(entry + [0, 1] * 12, 60, lock_window=2, harmonic_check=0)]
    assert locks.index(True) == len(entry) + 1


def test_a_hand_over_count_of_outward_decisions_is_refused():
    bench.reference([0] * 15, 127)
    with pytest.raises(ValueError):
        bench.reference([0] * 16, 127)
    with pytest.raises(ValueError):
        bench.reference([1] * 24, 4)
    assert bench.HANDOVER_UPDATES == 16


def test_garbled_decision_fails():
    with pytest.raises(ValueError):
        bench.reference([1, 2], 60)


def test_bus_value_is_least_significant_first():
    assert bench.bus_value([0.7, 0.0, 0.0], 0.7) == 1
    assert bench.bus_value([0.0, 0.0, 0.69], 0.7) == 4


def test_bus_value_between_rails_fails():
    with pytest.raises(MeasureError):
        bench.bus_value([0.7, 0.35], 0.7)


def test_selects_follow_the_segment_parity():
    sb, fb = bench.selects(121)
    assert [k for k in range(17) if not sb >> k & 1] == [15, 16]
    assert [k for k in range(9) if not fb >> k & 1] == [7]
    sb, fb = bench.selects(2)
    assert [k for k in range(17) if not sb >> k & 1] == [0, 1]
    assert [k for k in range(9) if not fb >> k & 1] == [2]


def test_decisions_are_steady_at_their_edges():
    points = re.search(r"PWL\((.*)\)", bench.decision_source()).group(1).split()
    times = np.array([float(value) for value in points[0::2]])
    levels = np.array([float(value) for value in points[1::2]])
    for index, decision in enumerate(bench.DECISIONS):
        edge = bench.FIRST_EDGE + (1 + index) * bench.PERIOD
        for offset in (-0.5e-9, 0.0, 0.5e-9):
            level = np.interp(edge + offset, times, levels)
            assert level == pytest.approx(decision * bench.VDD)


def synthetic(shift=0, trims=None):
    """Waveforms of a logic that follows the reference, with its codes shifted by shift updates."""
    trims = trims or bench.TRIMS
    step = 5e-12
    t = np.arange(0.0, bench.FIRST_EDGE + (bench.UPDATES + 2) * bench.PERIOD, step)
    clock = np.where(((t - bench.FIRST_EDGE) % bench.PERIOD < bench.PERIOD / 2)
                     & (t >= bench.FIRST_EDGE), bench.VDD, 0.0)
    expected = bench.reference(bench.DECISIONS, bench.PRESET_CODE, step_count=bench.STEP_COUNT,
                               slew_count=bench.SLEW_COUNT, lock_window=bench.LOCK_WINDOW)
    first = bench.FIRST_EDGE + bench.PERIOD
    index = np.clip(np.floor((t - first) / bench.PERIOD).astype(int) - shift, -1, len(expected) - 1)
    code = np.array([bench.PRESET_CODE if k < 0 else expected[k][0] for k in index])
    lock = np.array([0 if k < 0 else int(expected[k][1]) for k in index])
    waves = {"CKDIV": (t, clock), "LDO_EN": (t, np.full(t.size, bench.VDD)), "LOCK": (t, lock * bench.VDD)}
    for bit in range(7):
        waves[f"DAC{bit}"] = (t, (code >> bit & 1) * bench.VDD)
    selects = [bench.selects(value) for value in range(128)]
    for bit in range(17):
        waves[f"SB{bit}"] = (t, np.array([selects[c][0] >> bit & 1 for c in code]) * bench.VDD)
    for bit in range(9):
        waves[f"FB{bit}"] = (t, np.array([selects[c][1] >> bit & 1 for c in code]) * bench.VDD)
    static = {"T": (7, trims["trim"]), "HT": (5, trims["htrim"]), "DT": (5, trims["dtrim"]),
              "LS": (3, 0b001), "RS": (3, 0b010)}
    for prefix, (width, value) in static.items():
        for bit in range(width):
            waves[f"{prefix}{bit}"] = (t, np.full(t.size, (value >> bit & 1) * bench.VDD))
    waves["DM"] = waves["TMODE"] = (t, np.zeros(t.size))
    return waves


def test_check_passes_a_faithful_logic():
    failures, _ = bench.check(synthetic())
    assert failures == 0


def test_check_catches_a_logic_one_update_late():
    failures, _ = bench.check(synthetic(shift=1))
    assert failures > 10


def test_check_catches_a_reversed_trim_vector():
    reversed_trim = int(f"{bench.TRIMS['trim']:07b}"[::-1], 2)
    assert reversed_trim != bench.TRIMS["trim"]
    failures, _ = bench.check(synthetic(trims=dict(bench.TRIMS, trim=reversed_trim)))
    assert failures == 1
    failures, _ = bench.check(synthetic(trims=dict(bench.TRIMS, htrim=bench.TRIMS["dtrim"],
                                                   dtrim=bench.TRIMS["htrim"])))
    assert failures == 2


def test_check_fails_on_a_short_run():
    waves = synthetic()
    t, v = waves["CKDIV"]
    waves["CKDIV"] = (t, np.where(t < 100e-9, v, 0.0))
    with pytest.raises(MeasureError):
        bench.check(waves)


def test_check_fails_on_a_missing_probe():
    waves = synthetic()
    del waves["FB3"]
    with pytest.raises(MeasureError):
        bench.check(waves)


def test_check_catches_the_regulator_off():
    waves = synthetic()
    t, _ = waves["LDO_EN"]
    waves["LDO_EN"] = (t, np.zeros(t.size))
    failures, _ = bench.check(waves)
    assert failures == 1


def test_check_catches_lock_before_the_harmonic_check():
    waves = synthetic()
    expected = bench.reference(bench.DECISIONS, bench.PRESET_CODE, step_count=bench.STEP_COUNT,
                               slew_count=bench.SLEW_COUNT, lock_window=bench.LOCK_WINDOW, harmonic_check=0)
    early = bench.reference(bench.DECISIONS, bench.PRESET_CODE, step_count=bench.STEP_COUNT,
                            slew_count=bench.SLEW_COUNT, lock_window=bench.LOCK_WINDOW)
    assert [lock for _, lock in expected] != [lock for _, lock in early]
    t, _ = waves["LOCK"]
    first = bench.FIRST_EDGE + bench.PERIOD
    index = np.clip(np.floor((t - first) / bench.PERIOD).astype(int), -1, len(expected) - 1)
    waves["LOCK"] = (t, np.array([0 if k < 0 else int(expected[k][1]) for k in index]) * bench.VDD)
    failures, _ = bench.check(waves)
    assert failures == 3
