import json
import math
import sys
from dataclasses import fields
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from habqdll import measure, model  # noqa: E402
from benches import model as modelbench  # noqa: E402

PERIOD = 1 / 3.2e9
LOCK_CODE = 40.5


def linear_params(**changes):
    """A plant with a straight line in code: the 3.2 GHz quadrature delay sits at code 40.5 in band 1,
    each code 0.4 ps, analog parts far faster than an update, no offsets and no noise."""
    vref = 0.44 + 0.001 * np.arange(model.CODES)
    slope = -0.4e-12 / 0.001
    lines = []
    for band in range(model.BANDS):
        # band 1 meets the quarter period at code 40.5, the others 30 ps either side of it
        centre = PERIOD / 4 + (band - 1) * 30e-12
        c1 = slope
        c0 = centre - c1 * (0.44 + 0.001 * LOCK_CODE - model.VREG_CENTRE)
        lines.append([c0, c1, 0.0])
    values = dict(corner="tt", vref_v=list(vref), reference_tau_s=1.6e-6, reference_vdd_gain=0.0,
                  regulator_wn_rad_s=2 * math.pi * 20e9, regulator_zeta=1.0, regulator_vdd_dc=0.0,
                  regulator_vdd_ripple=[0.0, 0.0, 0.0], drop_v=[[0.0, 0.0]] * 4, line_s=lines,
                  line_frequency_hz=[3.2e9] * 4, line_period_slope=[0.0, 0.0], line_period_vreg=[0.43, 0.53],
                  detector_gain_v_per_s=7.5e9, detector_vreg_v=0.48,
                  detector_limit_v=0.4, filter_taus_s=[1e-12, 1e-12], detector_offset_v=0.0, timing_offset_s=0.0,
                  tmode_feedthrough_v=-3e-3, tmode_offset_v=0.0, trim_step_v=1.5e-3, comparator_noise_v=0.0,
                  duty_gain_v_per_s=3.5e9,
                  duty_buffer_v=0.0, duty_error_s=0.0, duty_step_s=0.5e-12, line_duty_drift_s=0.0,
                  half_line_error_s=0.0, half_line_step_s=0.2e-12, receiver_vdd_s_per_v=0.02e-9,
                  output_path_ratio=3.5)
    values.update(changes)
    return model.Params(**values).check()


def skip_all(**changes):
    return model.Registers(skip_swap=True, skip_half_line=True, skip_duty=True, **changes)


def settled_loop(params, start, registers, updates, **disturbances):
    plant = model.Plant(params, 3.2e9, preset_code=start, preset_band=1, **disturbances)
    logic = model.Logic(registers, start="acquire", code=start, band=1)
    return model.run_loop(plant, logic, updates), logic


# static curves

def test_lock_code_and_gain_of_a_straight_line():
    params = linear_params()
    assert params.search_band(3.2e9) == 1
    assert params.lock_code(1, 3.2e9) == pytest.approx(LOCK_CODE, abs=1e-6)
    assert params.gain_s_per_code(1, 40, 3.2e9) == pytest.approx(0.4e-12, rel=1e-6)


def test_period_term_and_drop_follow_the_frequency():
    params = linear_params(line_period_slope=[0.02, 0.0], line_frequency_hz=[3.2e9, 3.2e9, 3.2e9, 2.5e9],
                           drop_v=[[-0.008, 0.0]] * 4)
    change = 1 / 2.5e9 - 1 / 3.2e9
    # the slope is 0.02 at the bottom of the window, nothing at the top, and half of it in between
    assert params.line_delay(1, 0.42, 2.5e9) - params.line_delay(1, 0.42, 3.2e9) == pytest.approx(0.02 * change)
    assert params.line_delay(1, 0.48, 2.5e9) - params.line_delay(1, 0.48, 3.2e9) == pytest.approx(0.01 * change)
    assert params.line_delay(1, 0.55, 2.5e9) == pytest.approx(params.line_delay(1, 0.55, 3.2e9))
    # band 3 was measured at 2.5 GHz, so its curve holds there and its drop scales from there
    assert params.line_delay(3, 0.42, 3.2e9) - params.line_delay(3, 0.42, 2.5e9) == pytest.approx(-0.02 * change)
    assert params.drop(3, 0.45, 3.2e9) == pytest.approx(-0.008 * 3.2 / 2.5)
    assert params.drop(1, 0.45, 2.5e9) == pytest.approx(-0.008 * 2.5 / 3.2)


def test_triangle_nulls_at_quadrature_and_folds():
    gain = 7.5e9
    assert model.triangle(PERIOD / 4, PERIOD, 0.0, gain, 1.0) == pytest.approx(0.0, abs=1e-12)
    # early reads positive, late negative
    assert model.triangle(PERIOD / 4 - 1e-12, PERIOD, 0.0, gain, 1.0) == pytest.approx(7.5e-3)
    assert model.triangle(PERIOD / 4 + 1e-12, PERIOD, 0.0, gain, 1.0) == pytest.approx(-7.5e-3)
    # the 270-degree crossing has the opposite slope, one period later the stable null returns
    assert model.triangle(3 * PERIOD / 4 + 1e-12, PERIOD, 0.0, gain, 1.0) == pytest.approx(7.5e-3)
    assert model.triangle(5 * PERIOD / 4 + 1e-12, PERIOD, 0.0, gain, 1.0) == pytest.approx(-7.5e-3)
    # a timing offset moves the null late, and the output is clipped
    assert model.triangle(PERIOD / 4 + 2e-12, PERIOD, 2e-12, gain, 1.0) == pytest.approx(0.0, abs=1e-12)
    assert model.triangle(0.0, PERIOD, 0.0, gain, 0.1) == pytest.approx(0.1)


# the closed loop

def test_loop_with_known_gain_settles_at_the_known_code():
    record, _ = settled_loop(linear_params(), 70, skip_all(lock_window=16), 400)
    tail = np.array(record["code"][-100:])
    assert set(tail) <= {40, 41}
    assert record["lock"][-1] == 1
    assert abs(np.mean(record["error_ps"][-100:])) < 0.25


@pytest.mark.parametrize("latency", [0, 1, 2])
def test_dither_amplitude_follows_the_latency(latency):
    # a step on every decision: with a delay of D updates around a null halfway between codes, the
    # code swings over 2 D - 1 codes, and the plant itself answers within the update (D = latency + 1)
    params = linear_params(latency_updates=latency)
    record, _ = settled_loop(params, 41, skip_all(step_count=1, slew_count=1), 200)
    tail = np.array(record["code"][-60:])
    assert np.ptp(tail) == 2 * (latency + 1) - 1


def test_lock_time_of_a_hand_computed_case():
    # from code 60 acquire steps 2 codes an update to code 40 (10 updates), four reversals take
    # 4 more, and the lock window of 16 updates follows: LOCK at update 30. The harmonic check takes
    # the 10 updates after the acquire's last one, while the window runs.
    params = linear_params()
    plant = model.Plant(params, 3.2e9, preset_code=60, preset_band=1)
    logic = model.Logic(skip_all(lock_window=16), start="acquire", code=60, band=1)
    record = model.run_loop(plant, logic, 200, until_lock=True)
    assert record["code"][9] == 40
    assert record["state"][13] == "acquire"
    assert record["state"][14:24] == ["harmonic"] * 10 and record["state"][24] == "track"
    assert record["updates"] == 30


def test_lock_time_counts_from_the_end_of_the_offset_trim():
    params = linear_params()
    seconds, record = model.lock_time(params, 3.2e9, registers=skip_all(lock_window=16))
    # two searches of 74 updates: 13 for the first trial, 10 for each of the six others, 1 to take the result
    assert record["offset_updates"] == 2 * (13 + 6 * 10 + 1)
    assert seconds == pytest.approx((record["updates"] - record["offset_updates"]) * 16 / 3.2e9)
    assert record["band"][-1] == 1


def test_calibration_removes_offset_and_timing_offset():
    # offset 6 mV and timing offset 2 ps: the offset trim lands 4 codes low and the swap trim another
    # 10 codes (G e / step), after which the tap settles at quadrature; the held code sits up to half a
    # code (0.2 ps, 3 mV in swap mode) off the null, which moves the swap flip by up to 2 codes
    params = linear_params(detector_offset_v=6e-3, timing_offset_s=2e-12)
    plant = model.Plant(params, 3.2e9, preset_code=model.FAST_GUARD, preset_band=0)
    logic = model.Logic(model.Registers(lock_window=16, skip_half_line=True, skip_duty=True), start="offset")
    record = model.run_loop(plant, logic, 3000, until_lock=True)
    assert record["lock"][-1] == 1
    assert logic.trims_found["offset"] in (59, 60)
    assert logic.trim in (49, 50, 51)
    assert abs(np.mean(record["cycle_errors_ps"][-16 * 16:])) < 0.4


@pytest.mark.parametrize("tmode_offset_v, offset_codes", [(4.5e-3, (60, 61, 62)), (-4.5e-3, (66, 67, 68))])
def test_test_mode_offset_moves_the_offset_trim_and_the_lock(tmode_offset_v, offset_codes):
    # the test mode reads 4.5 mV (3 codes of 1.5 mV) off the normal modes' offset, so the offset trim
    # lands 3 codes off centre, lower for a higher reading, and the swap trim cannot see it: the tap
    # settles -tmode_offset / gain from quadrature (-0.6 ps for +4.5 mV at 7.5 mV/ps)
    params = linear_params(tmode_offset_v=tmode_offset_v)
    plant = model.Plant(params, 3.2e9, preset_code=model.FAST_GUARD, preset_band=0)
    logic = model.Logic(model.Registers(lock_window=16, skip_half_line=True, skip_duty=True), start="offset")
    record = model.run_loop(plant, logic, 3000, until_lock=True)
    assert record["lock"][-1] == 1
    assert logic.trims_found["offset"] in offset_codes
    settled = np.mean(record["cycle_errors_ps"][-16 * 16:])
    assert settled == pytest.approx(-tmode_offset_v / 7.5e-3, abs=0.3)


def test_offset_trim_alone_leaves_the_timing_offset():
    params = linear_params(timing_offset_s=2e-12)
    record, _ = settled_loop(params, 60, skip_all(lock_window=16), 400)
    assert np.mean(record["error_ps"][-100:]) == pytest.approx(2.0, abs=0.3)


def test_half_line_and_duty_trims_null_their_errors():
    params = linear_params(half_line_error_s=1.6e-12, duty_error_s=-2e-12)
    plant = model.Plant(params, 3.2e9, preset_code=60, preset_band=1)
    logic = model.Logic(model.Registers(lock_window=16, skip_swap=True), start="acquire", code=60, band=1)
    record = model.run_loop(plant, logic, 2000, until_lock=True)
    # P2 to P4 is nulled against 90 degrees: 1.6 ps plus the held code's own error, at 0.2 ps a code;
    # -2 ps of duty at 0.5 ps a code is 4 codes up
    held = record["error_ps"][record["state"].index("half_line") + 1]
    expected = 16 - (held + 1.6) / 0.2
    assert abs(logic.htrim - expected) <= 1 + 1e-9
    assert logic.dtrim in (19, 20, 21)


def test_duty_trim_keeps_the_line_drift_half():
    params = linear_params(line_duty_drift_s=-1e-12, duty_buffer_v=2e-3)
    plant = model.Plant(params, 3.2e9, preset_code=60, preset_band=1)
    logic = model.Logic(model.Registers(lock_window=16, skip_swap=True, skip_half_line=True), start="acquire",
                        code=60, band=1)
    model.run_loop(plant, logic, 2000, until_lock=True)
    # the mean of both polarities nulls L's error plus half the drift: +0.5 ps, one code up
    assert logic.dtrim in (16, 17, 18)
    assert logic.trim == model.CENTRE_TRIM


def test_handover_to_the_faster_band():
    # band 1 is 40 ps too slow to reach quadrature at code 127, band 0 meets it at code 65.5
    params = linear_params()
    plant = model.Plant(params, 3.2e9, preset_code=120, preset_band=1, extra_delay_s={0: 40e-12, 1: 40e-12})
    logic = model.Logic(skip_all(lock_window=16), start="acquire", code=120, band=1)
    record = model.run_loop(plant, logic, 800)
    assert record["band"][-1] == 0
    assert set(record["code"][-50:]) <= {65, 66}
    assert record["lock"][-1] == 1


def test_lock_falls_when_the_code_leaves_its_window():
    params = linear_params()
    record, logic = settled_loop(params, 41, skip_all(lock_window=16), 200)
    assert record["lock"][-1] == 1
    plant = model.Plant(params, 3.2e9, preset_code=record["code"][-1], preset_band=1, extra_delay_s=-6e-12)
    after = model.run_loop(plant, logic, 600)
    # 6 ps is 15 codes: after 32 equal decisions the code slews one code an update, leaves the window's
    # anchor by 3 codes and LOCK falls, then returns at the new code
    first_drop = after["lock"].index(0)
    assert 1 in after["lock"][first_drop:]
    assert set(after["code"][-40:]) <= {25, 26}


def test_lock_holds_through_a_slow_walk():
    # 2 ps (5 codes) at one step every 8 updates: each renewed window moves its anchor, so LOCK holds
    params = linear_params()
    record, logic = settled_loop(params, 41, skip_all(lock_window=16), 200)
    plant = model.Plant(params, 3.2e9, preset_code=record["code"][-1], preset_band=1, extra_delay_s=-2e-12)
    after = model.run_loop(plant, logic, 600)
    assert all(after["lock"])
    assert set(after["code"][-40:]) <= {35, 36}


def test_trim_search_at_a_range_end_raises_error():
    params = linear_params(detector_offset_v=0.15)
    plant = model.Plant(params, 3.2e9, preset_code=model.FAST_GUARD, preset_band=0)
    logic = model.Logic(start="offset")
    record = model.run_loop(plant, logic, 1000)
    assert record["error"] == 1
    assert "range end" in logic.reason


def test_band_search_below_and_above_range():
    params = linear_params()
    # band 0 reaches 16 ps at code 121, so the above-range case is slowed by 40 ps
    for frequency, reason, extra in ((1.5e9, "below range", 0.0), (5.5e9, "above range", 40e-12)):
        plant = model.Plant(params, frequency, preset_code=model.FAST_GUARD, preset_band=0, extra_delay_s=extra)
        logic = model.Logic(start="band_search")
        record = model.run_loop(plant, logic, 400)
        assert record["error"] == 1
        assert logic.reason == reason


def test_sampler_reads_harmonic_lock():
    params = linear_params()
    locked = model.Plant(params, 3.2e9, preset_code=40, preset_band=1)
    late = model.Plant(params, 3.2e9, preset_code=40, preset_band=1, extra_delay_s=PERIOD)
    outputs = {"code": 40, "band": 1, "ldo_en": 1, "trim": 64, "mode": 0, "htrim": 16, "dtrim": 16}
    first, second = locked.update(outputs), late.update(outputs)
    assert (first["s45"], first["s135"]) == (0, 0)
    assert (second["s45"], second["s135"]) == (1, 1)
    # the detector folds once a period, so the late line also reads as a null
    assert first["cmp"] == second["cmp"]


def test_harmonic_check_moves_to_a_faster_band():
    params = linear_params()
    plant = model.Plant(params, 3.2e9, preset_code=40, preset_band=1, extra_delay_s={1: PERIOD})
    logic = model.Logic(skip_all(lock_window=16, harmonic_check=True), start="acquire", code=40, band=1)
    record = model.run_loop(plant, logic, 600)
    assert 0 in record["band"]
    assert record["band"][-1] == 0


def test_cold_start_waits_and_the_reference_rises_with_its_time_constant():
    params = linear_params(reference_tau_s=1e-6)
    plant = model.Plant(params, 3.2e9)
    outputs = {"code": 64, "band": 0, "ldo_en": 0, "trim": 64, "mode": 0, "htrim": 16, "dtrim": 16}
    assert plant.update(outputs)["running"] == 0
    outputs["ldo_en"] = 1
    update = 16 / 3.2e9
    values = [plant.update(outputs)["vreg_v"] for _ in range(int(round(1e-6 / update)))]
    assert values[-1] == pytest.approx(params.vref(64) * (1 - math.exp(-1)), rel=0.02)


@pytest.mark.parametrize("wait, locked", [(2048, 0), (8192, 1)])
def test_cold_start_at_ss_needs_a_wait_as_long_as_the_reference(wait, locked):
    # at 4 GHz 2048 updates are 8.2 us, where the ss reference (3.58 us) is still tens of LSB low and band
    # 0 reads late at its fast guard
    figure, cases = model.cold_start_lock(model.load_corner("ss"), model.Registers(start_wait=wait))
    assert figure == locked
    assert [case["frequency_hz"] for case in cases] == [2.5e9, 4.0e9]
    assert all(case["wait"] == wait for case in cases)
    fast = cases[1]
    assert fast["locked"] == locked
    if locked:
        assert fast["band"] == 0 and fast["reason"] == "" and fast["updates"] > wait
    else:
        assert fast["reason"] == "above range" and (fast["band"], fast["code"]) == (0, model.FAST_GUARD)
        assert cases[0]["locked"] == 1


def test_cold_start_waits_the_reset_value_of_the_register():
    case = model.cold_start(linear_params(), 3.2e9)
    assert case["wait"] == model.Registers().start_wait == 8192
    assert case["locked"] == 1 and case["band"] == 1 and abs(case["code"] - LOCK_CODE) <= 2
    assert case["updates"] > 8192 and case["seconds"] == pytest.approx(case["updates"] * 16 / 3.2e9)


def test_cold_start_without_lock_names_the_state_it_stopped_in():
    case = model.cold_start(linear_params(), 3.2e9, registers=model.Registers(start_wait=100), updates=50)
    assert case["locked"] == 0 and case["updates"] == 151
    assert case["reason"] == "no LOCK within 151 updates, still in offset"


@pytest.mark.parametrize("changes, message", [({"reference_tau_s": float("nan")}, "not finite"),
                                              ({"reference_tau_s": -3.58e-6}, "positive"),
                                              ({"vref_v": [0.5] * 127}, "vref_v"),
                                              ({"comparator_noise_v": float("nan")}, "comparator_noise_v")])
def test_cold_start_of_a_garbled_fit_fails(changes, message):
    params = model.load_corner("ss")
    garbled = model.Params(**{**params.__dict__, **changes})
    with pytest.raises(model.ModelError, match=message):
        model.cold_start_lock(garbled)


def test_comparator_noise_is_seeded():
    params = linear_params(comparator_noise_v=2e-3)
    first, _ = settled_loop(params, 41, skip_all(lock_window=16), 100)
    second, _ = settled_loop(params, 41, skip_all(lock_window=16), 100)
    assert first["code"] == second["code"]


def test_vdd_step_moves_vreg_through_the_reference_filter():
    params = linear_params(reference_vdd_gain=0.2, reference_tau_s=1e-6)
    excursion, held, record = model.vdd_step(params, 3.2e9, 0.035, settle_updates=300, after_updates=600)
    # VREF rises 0.2 x 35 mV x 0.48 V / 1 V = 3.4 mV (3.4 codes, 1.4 ps) over microseconds, which the loop follows
    assert held == 1
    assert 0.2 < excursion * 1e12 < 1.5
    assert record["code"][-1] < 40


def test_plant_rejects_missing_and_out_of_range_outputs():
    plant = model.Plant(linear_params(), 3.2e9)
    outputs = {"code": 40, "band": 1, "ldo_en": 1, "trim": 64, "mode": 0, "htrim": 16}
    with pytest.raises(model.ModelError, match="dtrim"):
        plant.update(outputs)
    with pytest.raises(model.ModelError, match="out of range"):
        plant.update({**outputs, "dtrim": 16, "mode": 7})
    with pytest.raises(model.ModelError, match="not an integer"):
        plant.update({**outputs, "dtrim": "x"})
    with pytest.raises(model.ModelError, match="unknown disturbances"):
        model.Plant(linear_params(), 3.2e9, vdd_jump=1)


# figures

def test_model_error_in_both_orders_and_with_a_swapped_sign():
    transistor = [-6.0, -4.0, -2.0, -0.5, 0.0]
    close = [-6.0, -3.5, -2.0, -0.5, 0.1]
    assert model.model_error_pct(transistor, close, -6.0) == pytest.approx(100 * 0.5 / 6)
    assert model.model_error_pct(close, transistor, -6.0) == pytest.approx(100 * 0.5 / 6)
    assert model.model_error_pct(transistor, close, 6.0) == pytest.approx(100 * 0.5 / 6)
    swapped = [-value for value in transistor]
    assert model.model_error_pct(transistor, swapped, -6.0) == pytest.approx(200.0)


@pytest.mark.parametrize("arguments", [
    ([1.0, 2.0], [1.0, 2.0, 3.0], 1.0),
    ([1.0, float("nan")], [1.0, 2.0], 1.0),
    ([1.0, 2.0], [1.0, 2.0], 0.0),
    ([1.0], [1.0], 1.0),
])
def test_model_error_fails_on_bad_trajectories(arguments):
    with pytest.raises(model.ModelError):
        model.model_error_pct(*arguments)


def test_tone_and_bandwidth_of_a_first_order_response():
    times = np.arange(4000) * 1e-9
    amplitude, _ = model.tone(times, 0.3 + 2.0 * np.sin(2 * np.pi * 5e6 * times + 0.4), 5e6)
    assert amplitude == pytest.approx(2.0, rel=1e-6)
    corner = 3.7e6
    result = model.bandwidth(lambda f: 1 / math.sqrt(1 + (f / corner) ** 2), 0.1e6, 100e6)
    assert result == pytest.approx(corner, rel=0.01)
    with pytest.raises(model.ModelError):
        model.bandwidth(lambda f: 0.5, 0.1e6, 100e6)
    with pytest.raises(model.ModelError):
        model.bandwidth(lambda f: 1.0, 0.1e6, 100e6)


def test_bandwidth_of_a_sampled_first_order_loop():
    # x[k+1] = x[k] + a (u[k] - x[k]) at 250 MHz has its -3 dB point near a fs / (2 pi)
    rate, a = 250e6, 0.1

    def response(frequency):
        count = int(20 * rate / frequency)
        times = np.arange(count) / rate
        u = np.sin(2 * np.pi * frequency * times)
        x = np.zeros(count)
        for k in range(count - 1):
            x[k + 1] = x[k] + a * (u[k] - x[k])
        keep = times > 5 / frequency
        return model.tone(times[keep], x[keep], frequency)[0]

    expected = rate / (2 * math.pi) * math.acos(1 - a * a / (2 * (1 - a)))
    assert model.bandwidth(response, 0.2e6, 100e6) == pytest.approx(expected, rel=0.02)


def test_tracking_bandwidth_of_the_step_rule():
    # 8 equal decisions a step at 250 MHz updates: the code follows a 1 LSB wander at 1 MHz and
    # not at 30 MHz
    params = linear_params()
    assert model.tracking_response(params, 4.0e9, 1e6, settle_updates=400) > 0.8
    assert model.tracking_response(params, 4.0e9, 30e6, settle_updates=400) < 0.5


def test_trajectory_starts_settled_and_reaches_lock():
    params = linear_params()
    record = model.trajectory(params, 54, 1, 3.2e9, 0.0, 80)
    assert record["error_ps"][0] == pytest.approx((LOCK_CODE - 54) * 0.4, abs=0.05)
    assert 1 in record["lock"]
    assert len(record["updates_s"]) == record["updates"] == 80
    # a threshold of +3.75 mV settles the tap 0.5 ps early
    shifted = model.trajectory(params, 54, 1, 3.2e9, 3.75, 200)
    assert np.mean(shifted["error_ps"][-60:]) == pytest.approx(-0.5, abs=0.25)


# fits

def test_fit_of_a_known_straight_line():
    x = np.array([0.44, 0.47, 0.50, 0.53])
    coefficients, residual = model.fit_polynomial(x, 2.0 - 3.0 * x, 1)
    assert coefficients == pytest.approx([2.0, -3.0])
    assert residual < 1e-12
    with pytest.raises(model.ModelError):
        model.fit_polynomial([0.4, 0.4, 0.4], [1.0, 2.0, 3.0], 1)
    with pytest.raises(model.ModelError):
        model.fit_polynomial([0.4, 0.5], [1.0, float("nan")], 1)


def test_fit_of_a_known_first_order_pole():
    t = np.linspace(0, 10e-6, 2001)
    v = np.where(t < 0.2e-6, 0.5, 0.5 + 0.004 * (1 - np.exp(-(t - 0.2e-6) / 1.6e-6)))
    tau, size = model.fit_first_order(t, v, 0.2e-6, 10e-6)
    assert tau == pytest.approx(1.6e-6, rel=0.02)
    assert size == pytest.approx(0.004, rel=0.02)
    with pytest.raises(model.ModelError):
        model.fit_first_order(t, np.full_like(t, 0.5), 0.2e-6, 10e-6)


@pytest.mark.parametrize("zeta", [0.4, 1.8])
def test_fit_of_a_known_second_order_pole(zeta):
    wn = 2 * math.pi * 60e6
    t = np.linspace(0, 54e-9, 5401)
    start = 24e-9
    after = np.clip(t - start, 0, None)
    v = 0.45 + 0.9e-3 * np.where(t >= start, model.second_order_step(after, wn, zeta), 0.0)
    fitted_wn, fitted_zeta, size, rms = model.fit_second_order(t, v, start, start + 29e-9)
    assert size == pytest.approx(0.9e-3, rel=0.02)
    assert rms < 0.01

    # an overdamped response fixes its slow pole well and its fast one poorly
    def slow_pole(w, z):
        return w * (z - math.sqrt(z * z - 1)) if z > 1 else w * z

    assert slow_pole(fitted_wn, fitted_zeta) == pytest.approx(slow_pole(wn, zeta), rel=0.03)
    if zeta < 1:
        assert fitted_wn == pytest.approx(wn, rel=0.03)
        assert fitted_zeta == pytest.approx(zeta, rel=0.03)


def test_discrete_regulator_matches_its_step_response():
    wn, zeta, dt = 2 * math.pi * 60e6, 0.5, 1 / 3.2e9
    a, b = model.second_order(wn, zeta, dt)
    state = np.zeros(2)
    values = []
    for _ in range(200):
        state = a @ state + b * 1.0
        values.append(state[0])
    times = dt * np.arange(1, 201)
    assert np.max(np.abs(np.array(values) - model.second_order_step(times, wn, zeta))) < 1e-9


# parameter files

def test_parameters_round_trip_and_reject_bad_files(tmp_path):
    params = linear_params()
    path = tmp_path / "params.json"
    params.save(path)
    assert model.Params.load(path) == params
    with pytest.raises(model.ModelError, match="missing"):
        model.Params.load(tmp_path / "absent.json")
    (tmp_path / "garbled.json").write_text("{ not json")
    with pytest.raises(model.ModelError, match="garbled"):
        model.Params.load(tmp_path / "garbled.json")
    values = json.loads(path.read_text())
    del values["line_s"]
    (tmp_path / "short.json").write_text(json.dumps(values))
    with pytest.raises(model.ModelError, match="line_s"):
        model.Params.load(tmp_path / "short.json")
    values = json.loads(path.read_text())
    values["detector_gain_v_per_s"] = float("nan")
    (tmp_path / "nan.json").write_text(json.dumps(values))
    with pytest.raises(model.ModelError):
        model.Params.load(tmp_path / "nan.json")
    values = json.loads(path.read_text())
    values["vref_v"] = values["vref_v"][::-1]
    (tmp_path / "falling.json").write_text(json.dumps(values))
    with pytest.raises(model.ModelError, match="vref_v"):
        model.Params.load(tmp_path / "falling.json")


def test_committed_parameters_load():
    params = model.Params.load(ROOT / "tests" / "cases" / "model_params_tt.json")
    assert params.corner == "tt"
    assert params.search_band(3.2e9) is not None


# bench arithmetic

def test_crossing_duty_of_known_pairs():
    # a sine with an offset s is high for T/2 + (T / pi) asin(s)
    period = PERIOD
    t = np.linspace(0, 6 * period, 60001)
    shift = math.sin(math.pi * 2e-12 / period)
    difference = 0.2 * (np.sin(2 * np.pi * t / period) + shift)
    positive, negative = 0.225 + difference / 2, 0.225 - difference / 2
    assert modelbench.crossing_duty(t, positive, negative, period) == pytest.approx(2e-12, abs=0.02e-12)
    # the complementary pair reads the opposite error
    assert modelbench.crossing_duty(t, negative, positive, period) == pytest.approx(-2e-12, abs=0.02e-12)
    with pytest.raises(measure.MeasureError):
        modelbench.crossing_duty(t[:800], positive[:800], negative[:800], period)


def test_line_fit_of_known_points():
    vref = 0.44 + 0.001 * np.arange(128)
    points = {}
    for band in range(4):
        for code in (6, 64, 121):
            vreg = vref[code] - 0.005 - 0.02 * (vref[code] - 0.48)
            x = vreg - 0.48
            points[(band, code)] = {"vreg": vreg, "delay": (60 + 10 * band) * 1e-12 - 250e-12 * x + 900e-12 * x * x}
    drops, lines = modelbench.fit_line(vref, points)
    assert drops[2] == pytest.approx([-0.005, -0.02], abs=1e-9)
    assert lines[3] == pytest.approx([90e-12, -250e-12, 900e-12], rel=1e-6)
    del points[(2, 64)]
    with pytest.raises(modelbench.BenchError):
        modelbench.fit_line(vref, points)


def test_period_slope_of_a_known_edge():
    line = [60e-12, -250e-12, 0.0]
    point = {"vreg": 0.48, "delay": 62e-12}
    slope = modelbench.period_slope(line, 2.5e9, 3.2e9, point)
    assert slope * (1 / 2.5e9 - 1 / 3.2e9) == pytest.approx(2e-12)
    # the same point against a curve taken at 2.5 GHz reads the opposite change
    assert modelbench.period_slope(line, 3.2e9, 2.5e9, point) == pytest.approx(-slope)


def test_supply_points_need_both_supplies():
    assert modelbench.supply_points("supply_point low 0.45\nsupply_point high 0.4502\n") == {"low": 0.45, "high": 0.4502}
    with pytest.raises(measure.MeasureError):
        modelbench.supply_points("supply_point low 0.45\n")


def lean_params(**changes):
    """The straight-line plant fitted for 3.2 GHz alone: bands 0 to 2, no band 3, no period slopes."""
    base = linear_params()
    values = dict(line_s=base.line_s[:3] + [[math.nan] * 3], drop_v=base.drop_v[:3] + [[math.nan] * 2],
                  line_frequency_hz=[3.2e9] * 3 + [math.nan], line_period_slope=[math.nan, math.nan],
                  line_period_vreg=[math.nan, math.nan], bands_measured=3)
    values.update(changes)
    return linear_params(**values)


def test_lean_fit_keeps_the_measured_bands_at_their_frequency():
    full, lean = linear_params(), lean_params()
    for band in range(3):
        assert lean.delay_at_code(band, 20, 3.2e9) == pytest.approx(full.delay_at_code(band, 20, 3.2e9))
    assert lean.lock_code(1, 3.2e9) == pytest.approx(LOCK_CODE, abs=0.01)
    assert lean.search_band(3.2e9) == full.search_band(3.2e9)
    record = model.trajectory(lean, 60, 1, 3.2e9, 0.0, 40)
    assert abs(record["cycle_errors_ps"][-1]) < 1.0


UNMEASURED = {name: math.nan for name in model.Params.LEAN_FIELDS}


def test_lean_fit_without_noise_duty_and_receiver_still_runs_the_trajectory():
    lean = lean_params(**UNMEASURED)
    record = model.trajectory(lean, 60, 1, 3.2e9, 0.0, 40)
    again = model.trajectory(lean_params(), 60, 1, 3.2e9, 0.0, 40)
    assert record["cycle_errors_ps"] == pytest.approx(again["cycle_errors_ps"])


def test_lean_fit_refuses_noise_duty_and_a_supply_step_it_did_not_measure():
    lean = lean_params(**UNMEASURED)
    with pytest.raises(model.ModelError, match="noise"):
        model.lock_time(lean, 3.2e9)
    with pytest.raises(model.ModelError, match="receiver"):
        model.vdd_step(lean_params(**{**UNMEASURED, "comparator_noise_v": 0.0}), 3.2e9, 0.035)
    plant = model.Plant(lean, 3.2e9)
    with pytest.raises(model.ModelError, match="duty"):
        plant._mixer(model.MODES["duty_l"], 78e-12, model.CENTRE_FINE_TRIM, model.CENTRE_FINE_TRIM)


@pytest.mark.parametrize("name", model.Params.LEAN_FIELDS)
def test_a_full_fit_needs_noise_duty_and_receiver(name):
    with pytest.raises(model.ModelError, match=name):
        linear_params(**{name: math.nan})


def test_lean_sources_may_say_not_measured_only_where_nan():
    sources = measured_sources()
    sources["line_period_slope"] = sources["line_period_vreg"] = "not measured (fit for 3.2 GHz)"
    for name in model.Params.LEAN_FIELDS:
        sources[name] = "not measured (fit for the loop bench's model comparison)"
    assert modelbench.source_problems(lean_params(sources=sources, **UNMEASURED)) == []
    # a value with no run behind it
    problems = modelbench.source_problems(lean_params(sources=sources))
    assert len(problems) == len(model.Params.LEAN_FIELDS)


def test_lean_fit_refuses_what_it_did_not_measure():
    lean = lean_params()
    with pytest.raises(model.ModelError, match="band 3"):
        lean.delay_at_code(3, 20, 3.2e9)
    with pytest.raises(model.ModelError, match="period slopes"):
        lean.delay_at_code(1, 20, 4.0e9)


@pytest.mark.parametrize("changes", [
    {"line_s": linear_params().line_s[:3] + [[0.0, 0.0, 0.0]]},
    {"line_s": [[math.nan] * 3] + linear_params().line_s[1:3] + [[math.nan] * 3]},
    {"bands_measured": 0},
    {"bands_measured": 5},
    {"line_period_slope": [math.nan, 0.0]}])
def test_lean_fit_with_values_in_the_wrong_place_fails(changes):
    with pytest.raises(model.ModelError):
        lean_params(**changes)


def test_full_fit_needs_the_period_slopes():
    with pytest.raises(model.ModelError):
        linear_params(line_period_slope=[math.nan, math.nan], line_period_vreg=[math.nan, math.nan])


def test_lean_fit_survives_json(tmp_path):
    lean = lean_params()
    lean.save(tmp_path / "lean.json")
    again = model.Params.load(tmp_path / "lean.json")
    assert again.bands_measured == 3
    assert again.delay_at_code(2, 64, 3.2e9) == pytest.approx(lean.delay_at_code(2, 64, 3.2e9))


def test_check_passes_an_unchanged_fit():
    committed = linear_params()
    worst, tau, reasons = modelbench.compare_with_committed(
        committed, committed.vref_v, {"tau": committed.reference_tau_s})
    assert worst == 0 and tau == 0 and reasons == []


@pytest.mark.parametrize("sign", [1, -1])
def test_check_names_a_moved_dac_code_in_either_sign(sign):
    committed = linear_params()
    vref = np.array(committed.vref_v)
    vref[70] += sign * 0.3e-3
    worst, _, reasons = modelbench.compare_with_committed(committed, vref, {"tau": committed.reference_tau_s})
    assert worst == pytest.approx(0.3e-3)
    assert len(reasons) == 1 and "code 70" in reasons[0] and ("+0.300" if sign > 0 else "-0.300") in reasons[0]
    # a tenth of an LSB passes
    vref[70] = committed.vref_v[70] + sign * 0.1e-3
    assert modelbench.compare_with_committed(committed, vref, {"tau": committed.reference_tau_s})[2] == []


def test_check_names_a_moved_reference_and_a_short_sweep():
    committed = linear_params()
    reasons = modelbench.compare_with_committed(committed, committed.vref_v,
                                                {"tau": committed.reference_tau_s * 1.05})[2]
    assert len(reasons) == 1 and "+5.0%" in reasons[0]
    with pytest.raises(modelbench.BenchError):
        modelbench.compare_with_committed(committed, committed.vref_v[:100], {"tau": committed.reference_tau_s})


def test_check_rejects_garbled_arguments():
    with pytest.raises(ValueError):
        modelbench.main(["--check"])
    with pytest.raises(ValueError):
        modelbench.main(["--verify", "x.json"])


# parameter sources

def measured_sources(corner="tt"):
    """A source for every field: each a run at the corner, the RTL fact and the netlist estimate."""
    sources = {item.name: f"measured: deck {item.name}_run at {corner}" for item in fields(model.Params)
               if item.name not in ("corner", "sources")}
    sources["latency_updates"] = "RTL: DAC selects are decoded without a pipeline stage"
    sources["output_path_ratio"] = "estimate from the netlist: stages from CK to the interpolator output"
    return sources


def test_committed_fit_takes_every_parameter_from_a_run_at_its_corner():
    params = model.Params.load(ROOT / "habqdll" / "params" / "tt.json")
    assert modelbench.source_problems(params) == []


def test_complete_sources_pass_and_every_field_needs_one():
    params = linear_params(sources=measured_sources())
    assert modelbench.source_problems(params) == []
    sources = measured_sources()
    del sources["trim_step_v"]
    problems = modelbench.source_problems(linear_params(sources=sources))
    assert len(problems) == 1 and "trim_step_v" in problems[0]


@pytest.mark.parametrize("field, text", [
    ("regulator_vdd_ripple", "design notes: psrr bench, codes 0, 64 and 127 at tt"),
    ("comparator_noise_v", "assumed: 0.5 mV at tt"),
    ("receiver_vdd_s_per_v", "measured: deck rx_supply at ss"),
    ("duty_gain_v_per_s", "measured: deck duty_gain at tt and ff"),
    ("trim_step_v", "measured: tt values of the comparator bench"),
    ("duty_buffer_v", "nominal: no mismatch in the buffers at tt"),
    ("detector_limit_v", "measured: deck detector"),
    ("tmode_feedthrough_v", "deck detector at tt"),
    ("output_path_ratio", "estimate: stages from CK at tt"),
    ("latency_updates", "measured: deck regulator at tt")])
def test_a_source_that_is_not_a_run_at_the_corner_fails(field, text):
    sources = measured_sources()
    sources[field] = text
    problems = modelbench.source_problems(linear_params(sources=sources))
    assert problems and all(field in problem for problem in problems)


def test_corner_names_are_read_as_words():
    sources = measured_sources("ss")
    sources["regulator_vdd_dc"] = "measured: deck supply at ss, regulator alone, its pass device across the supply"
    assert modelbench.source_problems(linear_params(corner="ss", sources=sources)) == []
    # an ss fit may not rest on a tt run
    sources["vref_v"] = "measured: deck dac_sweep at tt"
    problems = modelbench.source_problems(linear_params(corner="ss", sources=sources))
    assert problems and all("vref_v" in problem for problem in problems)


def test_a_lean_fit_may_leave_only_its_unmeasured_rows_unmeasured():
    sources = measured_sources()
    sources["line_period_slope"] = sources["line_period_vreg"] = "not measured (fit for 3.2 GHz)"
    assert modelbench.source_problems(lean_params(sources=sources)) == []
    # the full fit has those rows, so it must say which runs made them
    problems = modelbench.source_problems(linear_params(sources=sources))
    assert len(problems) == 2


# bench arithmetic of the new runs

def write_load(path, current, vreg=0.48, period=PERIOD, cycles=10):
    t = np.linspace(0, cycles * period, 2001)
    ripple = 0.4 * current * np.sin(2 * np.pi * t / period * 2)
    data = np.column_stack([t, vreg + 0.002 * np.sin(2 * np.pi * t / period), t, current + ripple])
    np.savetxt(path, data)


def test_load_current_of_a_known_wave(tmp_path):
    write_load(tmp_path / "load.txt", 3.1e-3)
    supply, current = modelbench.load_current(tmp_path / "load.txt", PERIOD)
    assert current == pytest.approx(3.1e-3, rel=1e-3)
    assert supply == pytest.approx(0.48, abs=1e-4)
    write_load(tmp_path / "reversed.txt", -3.1e-3)
    with pytest.raises(measure.MeasureError):
        modelbench.load_current(tmp_path / "reversed.txt", PERIOD)
    (tmp_path / "garbled.txt").write_text("0 0.48 0\n1e-12 0.48\n")
    with pytest.raises(measure.MeasureError):
        modelbench.load_current(tmp_path / "garbled.txt", PERIOD)
    with pytest.raises(measure.MeasureError):
        modelbench.load_current(tmp_path / "missing.txt", PERIOD)


def test_line_resistance_follows_the_measured_current():
    # 6 mA per volt through the origin less 0.2 mA: 0.5 V draws 2.8 mA
    points = {(0, code): {"vreg": vreg, "load_a": 6e-3 * vreg - 0.2e-3}
              for code, vreg in ((6, 0.44), (64, 0.49), (121, 0.54))}
    points[(1, 64)] = {"vreg": 0.49, "load_a": 9e-3}
    assert modelbench.line_ohms(points, 0, 0.5) == pytest.approx(0.5 / 2.8e-3, rel=1e-9)
    with pytest.raises(modelbench.BenchError):
        modelbench.line_ohms(points, 1, 0.5)


def test_sensed_lines_read_the_regulator_output():
    lines = ["Vvdd VDD 0 {vdd}", modelbench.REGULATOR_LINE, "Xrx CKIN_P CKIN_N CK CKB CKD VDD VREG 0 rx"]
    sensed = modelbench.sensed_lines(lines)
    assert sensed[1:3] == ["Xldo VREF EN VREGS VDD 0 ldo", "Vload VREGS VREG 0"]
    assert sensed[0] == lines[0] and sensed[3] == lines[2]
    with pytest.raises(modelbench.BenchError):
        modelbench.sensed_lines(lines[:1])


@pytest.mark.parametrize("normal, swapped, expected", [(-5.0, 5.2, -5.1e-3), (4.0, -3.0, 3.5e-3)])
def test_feedthrough_is_the_part_that_follows_the_ports(normal, swapped, expected):
    assert modelbench.feedthrough(normal, swapped) == pytest.approx(expected)


@pytest.mark.parametrize("sign", [1, -1])
def test_detector_terms_of_a_known_detector(sign):
    # timing offset 1.5 ps, offset 3 mV, feedthrough -20 mV and test-mode offset 2 mV at 7 mV/ps, and
    # all of them of the other sign
    timing, offset, feed, tmode, gain = 1.5 * sign, 3.0 * sign, -20.0 * sign, 2.0 * sign, 7.0
    normal = (gain * timing + offset, -gain)
    swapped = (-gain * timing + offset, -gain)
    readings = (feed + tmode + offset, -feed + tmode + offset)
    terms = modelbench.detector_terms(normal, swapped, readings, gain)
    assert terms["timing_offset"] == pytest.approx(timing * 1e-12)
    assert terms["offset"] == pytest.approx(offset * 1e-3)
    assert terms["feedthrough"] == pytest.approx(feed * 1e-3)
    assert terms["tmode_offset"] == pytest.approx(tmode * 1e-3)
    assert terms["null_normal_ps"] == pytest.approx(timing + offset / gain)
    assert terms["null_swapped_ps"] == pytest.approx(-timing + offset / gain)


def test_detector_terms_give_the_nulls_at_another_slope():
    # the whole IP's slopes (8.1 and 6.2 mV/ps) differ from the model's gain (7 mV/ps); the model's
    # nulls and offset-trimmed null still land on the detector's
    normal, swapped, readings, gain = (-4.0, -8.1), (3.1, -6.2), (-24.0, 17.0), 7.0
    terms = modelbench.detector_terms(normal, swapped, readings, gain)
    timing, offset = terms["timing_offset"] * 1e12, terms["offset"] * 1e3
    assert timing + offset / gain == pytest.approx(-4.0 / 8.1)
    assert -timing + offset / gain == pytest.approx(3.1 / 6.2)
    assert timing - terms["tmode_offset"] * 1e3 / gain == pytest.approx((-3.5 + 4.0) / -8.1)


@pytest.mark.parametrize("normal, swapped, readings, gain", [
    ((1.0, 7.0), (1.0, -7.0), (-20.0, 20.0), 7.0),
    ((1.0, -7.0), (1.0, 7.0), (-20.0, 20.0), 7.0),
    ((1.0, -7.0), (1.0, -7.0), (-20.0, 20.0), 0.0),
    ((float("nan"), -7.0), (1.0, -7.0), (-20.0, 20.0), 7.0),
    ((1.0, -7.0), (1.0, -7.0), (-20.0, -19.0), 7.0)])
def test_detector_terms_refuse_garbled_readings(normal, swapped, readings, gain):
    with pytest.raises(modelbench.BenchError):
        modelbench.detector_terms(normal, swapped, readings, gain)


def whole_ip_runs(normal, swapped, readings, code=20, delays=(80.0, 76.0), vregs=(445.0, 451.0)):
    """Calibration runs keyed as detector_top.calibration_runs keys them, on straight lines."""
    quarter = 78.125
    runs = {}
    for (mode, (level, slope)) in (("normal", normal), ("swap", swapped)):
        for value, delay, vreg in zip((code - 2, code + 2), delays, vregs):
            runs[(mode, value)] = {"delay_ps": delay, "vreg_mv": vreg, "level_mv": level + slope * (delay - quarter)}
    for mode, level in zip(("offset", "offset_swap"), readings):
        runs[(mode, code)] = {"delay_ps": 78.0, "vreg_mv": 448.0, "level_mv": level}
    return runs


def test_whole_ip_terms_read_both_codes_and_scale_the_gain():
    runs = whole_ip_runs((13.5, -7.0), (-7.5, -7.0), (-15.0, 25.0))
    # the model's gain of 7 mV/ps at 0.4 V is 7.84 mV/ps at the runs' mean VREG of 0.448 V
    terms = modelbench.whole_ip_terms(runs, 7e9, 0.4)
    gain = 7.0 * 0.448 / 0.4
    assert terms["null_normal_ps"] == pytest.approx(13.5 / 7.0)
    assert terms["null_swapped_ps"] == pytest.approx(-7.5 / 7.0)
    assert terms["offset"] * 1e3 == pytest.approx(gain * 0.5 * (13.5 - 7.5) / 7.0)
    assert terms["feedthrough"] == pytest.approx(-20e-3)
    assert terms["vreg_v"] == pytest.approx(0.448)


def test_whole_ip_terms_read_the_codes_from_the_runs():
    runs = whole_ip_runs((13.5, -7.0), (-7.5, -7.0), (-15.0, 25.0))
    terms = modelbench.whole_ip_terms(runs, 7e9, 0.4)
    assert terms["codes"] == (18, 22) and terms["code"] == 20
    runs[("normal", 30)] = runs[("normal", 22)]
    with pytest.raises(measure.MeasureError):
        modelbench.whole_ip_terms(runs, 7e9, 0.4)


def test_whole_ip_terms_need_every_run():
    runs = whole_ip_runs((13.5, -7.0), (-7.5, -7.0), (-15.0, 25.0))
    del runs[("offset_swap", 20)]
    with pytest.raises(measure.MeasureError):
        modelbench.whole_ip_terms(runs, 7e9, 0.4)


def test_feedthrough_of_one_sign_fails():
    with pytest.raises(modelbench.BenchError):
        modelbench.feedthrough(-5.0, -4.0)


def test_output_limit_needs_a_clipped_output():
    # 7.5 mV/ps from 8 ps to quadrature asks for 526 mV
    assert modelbench.output_limit(408.0, 8.0, 7.5) == pytest.approx(0.408)
    for level, tap in ((520.0, 8.0), (-408.0, 8.0), (300.0, 80.0), (300.0, -2.0)):
        with pytest.raises(modelbench.BenchError):
            modelbench.output_limit(level, tap, 7.5)


def test_trim_step_of_known_bit_weights():
    weights = [1.5 * 2 ** k for k in range(7)]
    thresholds = {code: 4.0 - sum(w * (((code >> k) & 1) - ((64 >> k) & 1)) for k, w in enumerate(weights))
                  for code in modelbench.TRIM_CODES}
    assert modelbench.trim_step(thresholds) == pytest.approx(1.5e-3)
    # a threshold that rises with the code is a trim wired the wrong way
    flipped = {code: -value for code, value in thresholds.items()}
    with pytest.raises(modelbench.BenchError):
        modelbench.trim_step(flipped)
    with pytest.raises(KeyError):
        modelbench.trim_step({64: 4.0, 95: -40.0})


def test_fit_stops_before_any_run_without_the_comparator_noise(monkeypatch, tmp_path):
    monkeypatch.delattr(modelbench.comparator, "input_noise", raising=False)

    def no_run(*args, **kwargs):
        raise AssertionError("a deck ran")
    monkeypatch.setattr(modelbench.ngspice, "run", no_run)
    with pytest.raises(modelbench.BenchError, match="input_noise"):
        modelbench.fit_for_corner(tmp_path)


# the logic's votes and sampler sets, with scripted decisions

def scripted(logic, decisions, samplers=()):
    samplers = list(samplers) + [0] * (len(decisions) - len(samplers))
    return [logic.step({"cmp": cmp, "s45": s45, "s135": 0}) for cmp, s45 in zip(decisions, samplers)]


@pytest.mark.parametrize("counted, accepted", [([1, 1, 1, 1, 0, 0, 0, 0], False), ([1, 1, 1, 1, 1, 0, 0, 0], True),
                                               ([0, 0, 0, 0, 1, 1, 1, 1], False)])
def test_guard_vote_ignores_its_settling_and_reads_a_tie_low(counted, accepted):
    # four decisions ignored after the code change, eight counted, one lost on the edge that takes the result
    logic = model.Logic(start="band_search")
    rows = scripted(logic, [0] * 4 + counted + [1] + [1] * 4)
    assert [row["code"] for row in rows[:12]] == [model.FAST_GUARD] * 12
    if accepted:
        assert rows[12]["code"] == model.SLOW_GUARD and rows[12]["state"] == "band_search"
    else:
        assert rows[12]["error"] == 1 and logic.reason == "above range"


@pytest.mark.parametrize("harmonic, passed", [((5, 7, 9), True), ((5, 7, 9, 12), False), ((5, 6, 7, 8), False),
                                              ((9, 10, 11, 13, 14), True)])
def test_harmonic_check_counts_eight_synchronised_samples(harmonic, passed):
    # four reversals end the acquire on decision 5; the check takes the next 10 updates and reads the
    # sampler of the first 8 of them, so a set of 8 passes with 5 clean samples and 13 and 14 never count
    logic = model.Logic(skip_all(), start="acquire", code=40, band=1)
    decisions = [1, 0, 1, 0, 1] + [0, 1] * 8
    rows = scripted(logic, decisions, [int(k in harmonic) for k in range(len(decisions))])
    assert rows[4]["state"] == "acquire"
    assert [row["state"] for row in rows[5:15]] == ["harmonic"] * 10
    if passed:
        assert rows[15]["state"] == "track" and rows[15]["band"] == 1
    else:
        assert rows[15]["state"] == "acquire" and rows[15]["band"] == 0 and rows[15]["code"] == model.FAST_GUARD


def cold_start_stand_in(failing):
    def cold_start(params, frequency, seed=1, registers=None):
        locked = int(frequency != failing)
        return {"frequency_hz": frequency, "locked": locked, "band": 0, "code": 121 if not locked else 30,
                "updates": 8300, "seconds": 8300 * 16 / frequency, "wait": 8192,
                "reason": "" if locked else "above range"}
    return cold_start


@pytest.mark.parametrize("failing", [2.5e9, 4.0e9, None])
def test_cold_start_figure_is_the_worst_end_and_each_end_is_printed(monkeypatch, failing):
    monkeypatch.setattr(model, "cold_start", cold_start_stand_in(failing))
    figure, cases = model.cold_start_lock(linear_params())
    assert figure == (1 if failing is None else 0)
    lines = [modelbench.cold_start_line(case) for case in cases]
    assert lines[0].startswith("model: cold start at 2.500 GHz: ")
    assert lines[1].startswith("model: cold start at 4.000 GHz: ")
    for case, line in zip(cases, lines):
        if case["frequency_hz"] == failing:
            assert "no LOCK, above range, in band 0 at code 121 after 8300 updates" in line
        else:
            assert "LOCK in band 0 at code 30 after 8300 updates" in line and "no LOCK" not in line
        assert line.endswith("regulator wait 8192 updates")


def test_figures_keep_the_others_when_the_bandwidth_fails(monkeypatch):
    record = {"band": [1], "code": [40], "updates": 600}
    monkeypatch.setattr(modelbench.model, "band_edge_frequencies", lambda *arguments: [])
    monkeypatch.setattr(modelbench.model, "lock_time",
                        lambda params, frequency: (3e-6 if frequency == 2.5e9 else 2e-6, record))

    def no_bandwidth(*arguments, **keywords):
        raise model.ModelError("response 0.668 at 2e+06 Hz is already below -3 dB")
    monkeypatch.setattr(modelbench.model, "tracking_bandwidth", no_bandwidth)
    monkeypatch.setattr(modelbench.model, "vdd_step",
                        lambda params, frequency, size: (0.3e-12 if size > 0 else 0.4e-12, int(frequency < 4e9), None))
    monkeypatch.setattr(modelbench.model, "cold_start", cold_start_stand_in(4.0e9))
    results = modelbench.figures(linear_params())
    assert results["lock_time_us"] == pytest.approx(3.0)
    assert results["vdd_step_excursion_ps"] == pytest.approx(0.4)
    assert results["vdd_step_lock"] == 0
    assert results["cold_start_lock"] == 0
    assert "tracking_bw_mhz" not in results and "below -3 dB" in results["failures"]["tracking_bw_mhz"]


# start of the model comparison with the transistor loop

@pytest.mark.parametrize("held, code", [(None, 54), (0, 56), (1, 52)])
def test_trajectory_takes_the_held_decision_before_the_first_update(held, code):
    record = model.trajectory(linear_params(), 54, 1, 3.2e9, 0.0, 10, held_cmp=held)
    assert record["updates"] == 10
    assert record["error_ps"][0] == pytest.approx((LOCK_CODE - code) * 0.4, abs=0.05)
    assert np.mean(record["cycle_errors_ps"][:16]) == pytest.approx((LOCK_CODE - code) * 0.4, abs=0.05)
    # the tap is early at the preset, so the plant's first decision steps the code down by 2
    assert record["code"][0] == code - 2


@pytest.mark.parametrize("held", [2, -1, "1"])
def test_trajectory_refuses_a_garbled_held_decision(held):
    with pytest.raises(model.ModelError):
        model.trajectory(linear_params(), 54, 1, 3.2e9, 0.0, 10, held_cmp=held)


@pytest.mark.parametrize("offset_ps, codes", [(0.8, {42, 43}), (-0.8, {38, 39})])
def test_line_offset_moves_the_start_and_the_lock_code(offset_ps, codes):
    record = model.trajectory(linear_params(), 54, 1, 3.2e9, 0.0, 80, line_offset_s=offset_ps * 1e-12)
    assert record["error_ps"][0] == pytest.approx((LOCK_CODE - 54) * 0.4 + offset_ps, abs=0.05)
    assert set(record["code"][-30:]) <= codes
    assert abs(np.mean(record["error_ps"][-40:])) < 0.3


def test_threshold_below_zero_settles_the_tap_late():
    record = model.trajectory(linear_params(), 54, 1, 3.2e9, -3.75, 200)
    assert np.mean(record["error_ps"][-60:]) == pytest.approx(0.5, abs=0.25)


def comparison_run(loop, predicted_s, held, shift_s, vdd=0.7):
    """A transistor record whose update means are the given ones plus shift_s, with CMP at held until
    half an update after the first edge that follows the release."""
    first = loop.START + 0.2e-9
    updates = np.concatenate([[loop.START - loop.UPDATE], first + loop.UPDATE * np.arange(len(predicted_s) + 1)])
    cycles = np.concatenate([loop.START - loop.PERIOD * np.arange(5, 0, -1) + 0.01e-9,
                             first + loop.PERIOD * np.arange(16 * len(predicted_s)) + 0.05e-9])
    errors = np.concatenate([np.full(5, -6e-12), np.repeat(predicted_s, 16) + shift_s])
    t = np.array([0.0, first + 0.5 * loop.UPDATE, first + 0.5 * loop.UPDATE + 1e-12, updates[-1] + 1e-9])
    cmp = np.array([held, held, 1 - held, 1 - held]) * vdd
    return {"t": t, "wave": {"cmp": cmp}, "updates": updates, "cycles": cycles, "errors": errors}


@pytest.mark.parametrize("held", [0, 1])
def test_model_comparison_takes_the_held_decision_and_the_probe(monkeypatch, held):
    from benches import loop
    params = linear_params()
    found = {"preset": 54, "band": 1, "model_code": 40.3,
             "probe": {"delay": params.delay_at_code(1, 40, loop.FREQUENCY) + 0.8e-12}}
    expected = model.trajectory(params, 54, 1, loop.FREQUENCY, 5.0, 12, held_cmp=held, line_offset_s=0.8e-12)
    means = np.reshape(expected["cycle_errors_ps"], (-1, 16)).mean(axis=1) * 1e-12
    monkeypatch.setattr(loop, "trajectory", lambda path, vdd, until: comparison_run(loop, means, held, 0.3e-12))
    error, measured, predicted, record = loop.model_comparison(params, found, 5.0, "waves.txt", 0.7, None)
    assert predicted == pytest.approx(means, abs=1e-16)
    assert measured == pytest.approx(means + 0.3e-12, abs=1e-16)
    assert record["code"] == expected["code"]
    assert error == pytest.approx(100 * 0.3 / 6)

    # the other held decision starts the model 4 codes away, 1.6 ps at 0.4 ps a code
    other = model.trajectory(params, 54, 1, loop.FREQUENCY, 5.0, 12, held_cmp=1 - held, line_offset_s=0.8e-12)
    assert abs(other["error_ps"][0] - expected["error_ps"][0]) == pytest.approx(1.6, abs=0.05)


def test_model_comparison_fails_without_the_probe_or_the_comparator_wave(monkeypatch):
    from benches import loop
    params = linear_params()
    means = np.full(12, -5e-12)
    run = comparison_run(loop, means, 1, 0.0)
    monkeypatch.setattr(loop, "trajectory", lambda path, vdd, until: run)
    with pytest.raises(KeyError):
        loop.model_comparison(params, {"preset": 54, "band": 1, "model_code": 40.3}, 5.0, "waves.txt", 0.7, None)
    run["wave"] = {}
    found = {"preset": 54, "band": 1, "model_code": 40.3, "probe": {"delay": 78e-12}}
    with pytest.raises(KeyError):
        loop.model_comparison(params, found, 5.0, "waves.txt", 0.7, None)


def stand_in_runs(monkeypatch, tmp_path):
    """Every run of fit_for_corner replaced by the straight-line plant's answers, so that the fit and
    its sources can be checked without ngspice."""
    plant = linear_params()
    vref = np.array(plant.vref_v)
    monkeypatch.setenv("HABQDLL_CORNER", "tt")
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    monkeypatch.setattr(modelbench, "dac_curve", lambda folder: (vref, 0.0))
    monkeypatch.setattr(modelbench, "reference_step", lambda folder: ({"tau": 1.6e-6, "gain": 0.03}, 0.0))

    def settle_line(folder, vdd, presets, frequency, points, trim, tag, first):
        result = {}
        for band, code in points:
            vreg = float(vref[code])
            result[(band, code)] = {"delay": plant.line_delay(band, vreg, 3.2e9) + 1e-15 * (vreg - 0.48) ** 2,
                                    "vreg": vreg, "path": f"{frequency:g}{tag}", "load_a": vreg / 160.0,
                                    "deck": f"line_{frequency / 1e9:g}ghz{tag}"}
        return result, 0.0
    monkeypatch.setattr(modelbench, "line_presets", lambda folder, vdd, frequency, points, tag="": (
        {index: {"vreg": 0.48} for index in range(len(points))}, 0.0))
    monkeypatch.setattr(modelbench, "line_run", lambda *args, **kwargs: (0.0, None))
    monkeypatch.setattr(modelbench, "settle_line", settle_line)
    monkeypatch.setattr(modelbench, "line_point_details",
                        lambda path, period: {"half_line": 0.5e-12 if "trims" in path else -0.2e-12,
                                              "duty": 2e-12 if "trims" in path else -0.3e-12, "drift": -1e-12})
    monkeypatch.setattr(modelbench.psrr, "ac_ripple",
                        lambda folder, codes, ohms: ({code: {"gain_vreg": 0.02, "gain_vref": 0.006, "dc_vreg": 0.48}
                                                      for code in codes}, 0.0))
    monkeypatch.setattr(modelbench, "regulator", lambda folder, code, band, vdd, ohms: (
        {"wn": 4e9, "zeta": 0.8, "size": 3.4e-3, "reference": 3.5e-3, "fit_rms": 0.005, "vdd_dc": 0.009}, 0.0))
    monkeypatch.setattr(modelbench, "detector_front", lambda folder, vreg: (
        {"gain": 7.5e9, "taus": [1.4e-9, 1.5e-9], "timing_offset": 2.5e-12, "offset": 0.0, "null_normal_ps": 2.5,
         "null_swapped_ps": -2.5, "tmode_mv": (-5.1, 5.2), "feedthrough": -5.15e-3, "tmode_offset": 0.4e-3,
         "trimmed_ps": 2.45, "limit": 0.41, "far_mv": 410.0,
         "far_tap_ps": 8.3, "common": 0.1886}, 0.0))
    monkeypatch.setattr(modelbench, "whole_ip_front", lambda folder, band, code, vdd, gain, vreg: (
        {"timing_offset": -1.1e-12, "offset": -2.0e-3, "feedthrough": -5.15e-3, "tmode_offset": 0.9e-3,
         "null_normal_ps": -1.4, "null_swapped_ps": 0.8, "trimmed_ps": -1.2, "tmode_mv": (-7.0, 3.3),
         "codes": (code - 2, code + 2)}, 0.0))
    monkeypatch.setattr(modelbench, "comparator_trim",
                        lambda folder, vdd, common: (2.3e-3, {32: 72.3, 64: -2.0, 95: -72.3, 96: -76.2}, 0.0))
    monkeypatch.setattr(modelbench.duty, "gain_and_buffer", lambda folder, vreg, stop, start: (
        {"gain_mv_per_ps": 3.43, "buffer_mv": 0.02, "direct_mv": 10.3, "inverted_mv": -10.3}, 0.0))
    monkeypatch.setattr(modelbench.rx, "supply_sensitivity", lambda folder, vdd, vreg: (-2.3e-11, 0.0))
    monkeypatch.setattr(modelbench.comparator, "input_noise", lambda folder, vdd, common: (1.8e-3, {}, 0.0),
                        raising=False)
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")


@pytest.mark.parametrize("lean", [False, True])
def test_a_fit_names_a_run_at_its_corner_for_every_parameter(monkeypatch, tmp_path, lean):
    stand_in_runs(monkeypatch, tmp_path)
    params, details = modelbench.fit_for_corner(tmp_path, lean=lean)
    assert modelbench.source_problems(params) == []
    assert params.trim_step_v == 2.3e-3
    assert params.tmode_feedthrough_v == -5.15e-3 and params.detector_limit_v == 0.41
    assert params.regulator_vdd_ripple == [0.02] * 3
    if lean:
        # the loop's trajectory reads none of these, so the loop bench's fit leaves them out
        for name in model.Params.LEAN_FIELDS:
            assert math.isnan(getattr(params, name)) and params.sources[name].startswith("not measured")
        assert not {"comparator noise", "duty", "receiver"} & set(details["cpu"])
        # the loop bench sets the detector's nulls from its own whole-IP runs
        assert params.timing_offset_s == 2.5e-12 and params.detector_offset_v == 0.0
        assert params.tmode_offset_v == 0.4e-3
        assert "whole IP" not in params.sources["timing_offset_s"]
    else:
        assert params.timing_offset_s == -1.1e-12 and params.detector_offset_v == -2.0e-3
        assert params.tmode_offset_v == 0.9e-3
        for name in modelbench.DETECTOR_NULL_FIELDS:
            assert params.sources[name].startswith("measured: whole_ip at tt, the whole IP open-loop")
        assert params.comparator_noise_v == 1.8e-3 and params.receiver_vdd_s_per_v == -2.3e-11
        assert params.duty_gain_v_per_s == pytest.approx(3.43e9) and params.duty_buffer_v == pytest.approx(0.02e-3)
    assert "ripple_ac0, ripple_ac64 and ripple_ac127 at tt" in params.sources["regulator_vdd_ripple"]
    assert "line_3.2ghz at tt" in params.sources["regulator_vdd_ripple"]
    # the regulator's supply run draws the lock band's measured current at the lock VREG
    assert details["line_ohms"] == pytest.approx(160.0)
    assert model.Params.load(tmp_path / "model_params.json").sources == params.sources


def test_the_estimate_starts_once_the_detector_front_has_passed(monkeypatch, tmp_path):
    stand_in_runs(monkeypatch, tmp_path)
    started = []
    stand_in = modelbench.detector_front

    def front(folder, vreg):
        started.append("front")
        return stand_in(folder, vreg)

    monkeypatch.setattr(modelbench, "detector_front", front)
    modelbench.fit_for_corner(tmp_path, at_comparator_noise=lambda: started.append("estimate"))
    assert started == ["front", "estimate"]

    def broken(folder, vreg):
        raise measure.MeasureError("front")

    started.clear()
    monkeypatch.setattr(modelbench, "detector_front", broken)
    with pytest.raises(measure.MeasureError, match="front"):
        modelbench.fit_for_corner(tmp_path, at_comparator_noise=lambda: started.append("estimate"))
    assert started == []


def settle_stand_ins(monkeypatch, folder, outcomes, readings):
    """line_run and line_points of a two-point deck replaced: each line_run call takes the next outcome
    (an error or None), each line_points call the next reading (an error or a result)."""
    from benches import model as bench
    calls = []
    (folder / ".spiceinit").write_text("set num_threads=1\n")

    def line_run(folder, vdd, preset, frequency, point, trim, name, step=bench.LINE_STEP, cycles=None):
        calls.append((point, step, cycles))
        return 1.0, outcomes.pop(0)

    def line_points(*args):
        reading = readings.pop(0)
        if isinstance(reading, Exception):
            raise reading
        return reading

    monkeypatch.setattr(bench, "line_run", line_run)
    monkeypatch.setattr(bench, "line_points", line_points)
    return calls


POINTS = [(2, 6), (2, 121)]


def settle(first, folder):
    """settle_line of a two-point deck as the fit's runner takes it, its runs again included."""
    from benches import model as bench
    steps = {"line_3.2ghz": (lambda done: bench.settle_line(folder, 0.665, {0: {}, 1: {}}, 3.2e9, POINTS, 16, "",
                                                            first), ())}
    return bench.run_steps(steps, workers=1)["line_3.2ghz"]


def test_settled_line_takes_the_first_runs_when_they_pass(monkeypatch, tmp_path):
    from benches import model as bench
    calls = settle_stand_ins(monkeypatch, tmp_path, [], [{"points": 2}])
    result, cpu = settle([(2.0, None), (3.0, None)], tmp_path)
    assert result == {"points": 2} and cpu == 5.0 and calls == []


def test_a_point_stopped_by_a_small_step_runs_the_whole_deck_again(monkeypatch, tmp_path):
    from benches import model as bench
    small = bench.ngspice.SimulationError("line_3.2ghz: doAnalyses: TRAN: Timestep too small")
    calls = settle_stand_ins(monkeypatch, tmp_path, [None, None], [{"points": 2}])
    result, cpu = settle([(2.0, None), (3.0, small)], tmp_path)
    assert result == {"points": 2} and cpu == 7.0
    assert calls == [(point, bench.RETRY_STEP, None) for point in POINTS]


def test_the_first_failing_point_decides_as_in_one_deck(monkeypatch, tmp_path):
    from benches import model as bench
    small = bench.ngspice.SimulationError("line_3.2ghz: timestep too small")
    broken = bench.ngspice.SimulationError("line_3.2ghz: unknown subckt")
    calls = settle_stand_ins(monkeypatch, tmp_path, [], [])
    with pytest.raises(bench.ngspice.SimulationError, match="unknown subckt"):
        settle([(1.0, broken), (1.0, small)], tmp_path)
    assert calls == []


def test_line_points_that_still_move_run_again_with_more_cycles(monkeypatch, tmp_path):
    from benches import model as bench
    moving = measure.MeasureError("point0.txt: delay moves by 0.53 ps over 4 cycles")
    calls = settle_stand_ins(monkeypatch, tmp_path, [None, None], [moving, {"points": 2}])
    result, _ = settle([(1.0, None), (1.0, None)], tmp_path)
    assert result == {"points": 2}
    assert calls == [(point, bench.LINE_STEP, bench.RETRY_CYCLES) for point in POINTS]

    calls = settle_stand_ins(monkeypatch, tmp_path, [], [measure.MeasureError("point0.txt: L and P2 are needed")])
    with pytest.raises(measure.MeasureError, match="are needed"):
        settle([(1.0, None), (1.0, None)], tmp_path)
    assert calls == []


def test_a_deck_that_runs_again_runs_its_points_side_by_side(monkeypatch, tmp_path):
    import threading
    from benches import model as bench
    moving = measure.MeasureError("point0.txt: delay moves by 0.53 ps over 4 cycles")
    settle_stand_ins(monkeypatch, tmp_path, [], [moving, {"points": 2}])
    both = threading.Barrier(2, timeout=5)

    def line_run(folder, vdd, preset, frequency, point, trim, name, step=bench.LINE_STEP, cycles=None):
        both.wait()
        return 1.0, None

    monkeypatch.setattr(bench, "line_run", line_run)
    steps = {"line_3.2ghz": (lambda done: bench.settle_line(tmp_path, 0.665, {0: {}, 1: {}}, 3.2e9, POINTS, 16, "",
                                                            [(1.0, None), (1.0, None)]), ())}
    assert bench.run_steps(steps, workers=2)["line_3.2ghz"] == ({"points": 2}, 4.0)


def test_line_points_that_move_after_the_retry_fail(monkeypatch, tmp_path):
    from benches import model as bench
    moving = measure.MeasureError("point0.txt: delay moves by 0.6 ps over 4 cycles")
    settle_stand_ins(monkeypatch, tmp_path, [None, None], [moving, moving])
    with pytest.raises(measure.MeasureError, match="delay moves"):
        settle([(1.0, None), (1.0, None)], tmp_path)


def test_line_steps_split_every_deck_into_points_in_the_serial_order():
    from benches import model as bench
    bands, decks = bench.line_plan()
    assert bands == [0, 1, 2, 3]
    assert [(frequency, len(points), tag) for frequency, points, _, tag in decks] == [
        (3.2e9, 9, ""), (2.5e9, 4, ""), (4.0e9, 1, ""), (3.2e9, 1, "_trims")]
    bands, decks = bench.line_plan(lean=True)
    assert bands == [0, 1, 2] and [len(points) for _, points, _, _ in decks] == [9, 1]


# the fit's runner

def test_steps_start_in_order_once_their_needs_have_passed():
    started = []

    def step(name, value):
        def function(done):
            started.append(name)
            return value(done)
        return function

    steps = {"sum": (step("sum", lambda done: done["a"] + done["b"]), ("a", "b")),
             "a": (step("a", lambda done: 1), ()),
             "b": (step("b", lambda done: 2), ()),
             "twice": (step("twice", lambda done: 2 * done["sum"]), ("sum",))}
    assert modelbench.run_steps(steps, workers=1) == {"a": 1, "b": 2, "sum": 3, "twice": 6}
    assert started == ["a", "b", "sum", "twice"]
    with pytest.raises(modelbench.BenchError, match="steps x wait"):
        modelbench.run_steps({"x": (lambda done: 1, ("missing",))}, workers=2)


def failing_after(seconds):
    """A step that fails as "first" after seconds."""
    import time

    def fails(done):
        time.sleep(seconds)
        raise measure.MeasureError("first")
    return fails


def killed_sleeper(started):
    """A step that notes its start in started and waits 30 s in a process of its own."""
    import subprocess

    def long_run(done):
        started.append("long")
        subprocess.run(["sleep", "30"], check=False)
        raise measure.MeasureError("killed")
    return long_run


def test_a_failure_stops_the_later_steps_and_is_raised():
    import time
    started = []
    steps = {"fails": (failing_after(0.2), ()), "long": (killed_sleeper(started), ()),
             "after": (lambda done: started.append("after"), ())}
    begun = time.monotonic()
    with pytest.raises(measure.MeasureError, match="first"):
        modelbench.run_steps(steps, workers=2)
    assert time.monotonic() - begun < 10
    assert started == ["long"]


def test_the_first_failure_in_the_order_is_raised():
    import time

    def late(done):
        time.sleep(0.5)
        raise measure.MeasureError("earlier in the order")

    def early(done):
        raise measure.MeasureError("later in the order")

    with pytest.raises(measure.MeasureError, match="earlier in the order"):
        modelbench.run_steps({"late": (late, ()), "early": (early, ())}, workers=2)


def test_added_steps_run_in_place_of_the_step_that_adds_them():
    import threading
    together = threading.Barrier(2, timeout=5)
    started = []

    def part(name, value):
        def function(done):
            started.append(name)
            together.wait()
            return value
        return function

    def deck(done):
        started.append("deck")
        return modelbench.Expand({"deck a": (part("deck a", 2), ()), "deck b": (part("deck b", 3), ("base",))},
                                 lambda done: done["base"] + done["deck a"] + done["deck b"])

    steps = {"base": (lambda done: 1, ()), "deck": (deck, ("base",)),
             "after": (lambda done: 10 * done["deck"], ("deck",))}
    results = modelbench.run_steps(steps, workers=2)
    assert results == {"base": 1, "deck a": 2, "deck b": 3, "deck": 6, "after": 60}
    assert started[0] == "deck" and sorted(started[1:]) == ["deck a", "deck b"]


def test_a_failure_in_an_added_step_is_raised_in_its_place_in_the_order():
    import time
    started = []

    def late(done):
        time.sleep(0.5)
        raise measure.MeasureError("added, earlier in the order")

    def later(done):
        time.sleep(0.1)
        raise measure.MeasureError("later in the order")

    steps = {"deck": (lambda done: modelbench.Expand({"deck again": (late, ())}, lambda done: 1), ()),
             "other": (later, ()), "last": (lambda done: started.append("last"), ("other",))}
    with pytest.raises(measure.MeasureError, match="added, earlier"):
        modelbench.run_steps(steps, workers=3)
    assert started == []


def test_an_earlier_failure_kills_the_runs_of_added_steps():
    import time
    started = []
    long_run = killed_sleeper(started)
    steps = {"fails": (failing_after(0.5), ()),
             "deck": (lambda done: modelbench.Expand({"deck again": (long_run, ())}, lambda done: 1), ()),
             "after": (lambda done: started.append("after"), ("deck",))}
    begun = time.monotonic()
    with pytest.raises(measure.MeasureError, match="first"):
        modelbench.run_steps(steps, workers=3)
    assert time.monotonic() - begun < 10
    assert started == ["long"]


def test_an_added_step_may_not_take_a_name_in_use():
    steps = {"a": (lambda done: 1, ()), "b": (lambda done: modelbench.Expand({"a": (lambda done: 2, ())}, None), ())}
    with pytest.raises(modelbench.BenchError, match="exist already"):
        modelbench.run_steps(steps, workers=1)


def test_a_killed_step_spares_what_an_earlier_step_left_on_its_thread():
    import subprocess
    import threading
    thread = threading.get_native_id()
    beside = subprocess.Popen(["sleep", "30"])
    try:
        spared = modelbench.thread_children(thread)
        run = subprocess.Popen(["sleep", "30"])
        modelbench.stop_children(thread, spared)
        assert run.wait(timeout=5) == -9
        assert beside.poll() is None
    finally:
        beside.kill()
        beside.wait()


def test_worker_count_reads_the_environment(monkeypatch):
    monkeypatch.delenv("HABQDLL_MODEL_WORKERS", raising=False)
    assert modelbench.worker_count() == modelbench.WORKERS
    monkeypatch.setenv("HABQDLL_MODEL_WORKERS", "3")
    assert modelbench.worker_count() == 3
    for text in ("0", "two", "-1"):
        monkeypatch.setenv("HABQDLL_MODEL_WORKERS", text)
        with pytest.raises(modelbench.BenchError):
            modelbench.worker_count()


# the random-jitter estimate's figures from its own process beside the fit

def test_estimate_figures_are_read_from_json(tmp_path):
    (tmp_path / "rj.json").write_text('{"rj_ps": 1.25, "rj_vreg_ps": 0.5}')
    assert modelbench.estimate_figures(tmp_path / "rj.json") == {"rj_ps": 1.25, "rj_vreg_ps": 0.5}


@pytest.mark.parametrize("text", ['{"rj_ps": 1.2', '{"rj_vreg_ps": 0.5}', "[1.2]"])
def test_estimate_figures_without_rj_fail(tmp_path, text):
    (tmp_path / "rj.json").write_text(text)
    with pytest.raises(ValueError):
        modelbench.estimate_figures(tmp_path / "rj.json")
    with pytest.raises(OSError):
        modelbench.estimate_figures(tmp_path / "missing.json")


def test_the_estimate_script_runs_noise_rj_estimate():
    assert "noise.rj_estimate(sys.argv[1])" in modelbench.ESTIMATE
    compile(modelbench.ESTIMATE, "estimate", "exec")


def test_scalar_interp_and_clip_match_numpy_to_the_bit():
    rng = np.random.default_rng(3)
    for _ in range(2000):
        xp = np.sort(rng.normal(size=3))
        fp = rng.normal(size=3)
        for x in (rng.normal(), xp[0], xp[1], xp[2], xp[0] - 1, xp[2] + 1, float("nan")):
            expected = np.interp(x, xp, fp)
            got = model.interp(x, list(xp), list(fp))
            assert got == expected or (math.isnan(got) and math.isnan(expected))
    assert model.interp(32, (0, 64, 127), (1.0, 3.0, 0.0)) == 2.0
    assert model.interp(127, (0, 64, 127), (1.0, 3.0, 0.0)) == 0.0
    assert model.clip(2.0, -1.0, 1.0) == 1.0 and model.clip(-2.0, -1.0, 1.0) == -1.0
    assert model.clip(0.25, -1.0, 1.0) == 0.25 and math.isnan(model.clip(float("nan"), -1.0, 1.0))


# supply ripple in lock

def test_ripple_jitter_is_the_regulator_pass_through():
    # 10% of a 30 mV pk-pk ripple reaches VREG, 3 mV at 0.4 ps a millivolt: 1.2 ps pk-pk on the tap
    for gain, expected in ((0.1, 1.2), (0.2, 2.4)):
        params = linear_params(regulator_vdd_ripple=[gain] * 3, regulator_vdd_dc=gain)
        jitter, held = model.ripple_jitter(params, 3.2e9, 0.0)
        assert held == 1
        assert jitter * 1e12 == pytest.approx(expected, rel=0.02)


def test_ripple_jitter_without_pass_through_is_the_dither():
    jitter, held = model.ripple_jitter(linear_params(), 3.2e9, 0.0)
    assert held == 1 and jitter * 1e12 == pytest.approx(0.4, rel=0.02)


@pytest.mark.parametrize("values", [[1.0, 0.8, 0.9, 1.0], [0.8, 1.0, 1.0, 0.9]])
def test_ripple_phase_spread_is_taken_against_the_largest(monkeypatch, values):
    answers = iter([(value * 1e-12, 1) for value in values])
    monkeypatch.setattr(model, "ripple_jitter", lambda *args, **options: next(answers))
    spread, jitters, held = model.ripple_phase_spread(linear_params(), 3.2e9, phases=4)
    assert spread == pytest.approx(20.0)
    assert held == 1 and len(jitters) == 4


def test_ripple_phase_spread_fails_on_no_jitter_and_reports_a_lost_lock(monkeypatch):
    monkeypatch.setattr(model, "ripple_jitter", lambda *args, **options: (0.0, 1))
    with pytest.raises(model.ModelError):
        model.ripple_phase_spread(linear_params(), 3.2e9, phases=4)
    answers = iter([(1e-12, 1), (1e-12, 0)])
    monkeypatch.setattr(model, "ripple_jitter", lambda *args, **options: next(answers))
    assert model.ripple_phase_spread(linear_params(), 3.2e9, phases=2)[2] == 0
