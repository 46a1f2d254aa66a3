import json
import math
import sys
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
                  tmode_feedthrough_v=-3e-3, trim_step_v=1.5e-3, comparator_noise_v=0.0, duty_gain_v_per_s=3.5e9,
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
    # 4 more, and the lock window of 16 updates follows: LOCK at update 30
    params = linear_params()
    plant = model.Plant(params, 3.2e9, preset_code=60, preset_band=1)
    logic = model.Logic(skip_all(lock_window=16), start="acquire", code=60, band=1)
    record = model.run_loop(plant, logic, 200, until_lock=True)
    assert record["code"][9] == 40
    assert record["state"][13] == "track"
    assert record["updates"] == 30


def test_lock_time_counts_from_the_end_of_the_offset_trim():
    params = linear_params()
    seconds, record = model.lock_time(params, 3.2e9, registers=skip_all(lock_window=16))
    assert record["offset_updates"] == 2 * 7 * 16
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
        record = model.run_loop(plant, logic, 200)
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
