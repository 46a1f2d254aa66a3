import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import comparator  # noqa: E402
from habqdll.measure import MeasureError  # noqa: E402

VDD = 0.7
PERIOD = 5e-9


def clock_and_q(decisions, resolve=80e-12, glitch=None):
    """Clock falling at 1 ns + k * PERIOD and a Q that settles resolve after each falling edge."""
    t = np.arange(0, 1e-9 + (len(decisions) + 1) * PERIOD, 2e-12)
    phase = np.mod(t - 1e-9, PERIOD)
    clock = np.where((t < 1e-9) | (phase >= PERIOD / 2), VDD, 0.0)
    q = np.zeros_like(t)
    level = 0.0
    for k, bit in enumerate(decisions):
        begin = 1e-9 + k * PERIOD
        target = VDD * bit
        ramp = np.clip((t - begin - resolve + 10e-12) / 20e-12, 0, 1)
        inside = t >= begin
        q[inside] = level + (target - level) * ramp[inside]
        level = target
    if glitch is not None:
        q[(t > glitch) & (t < glitch + 40e-12)] = 0.5 * VDD
    return t, q, clock


def test_held_decisions_reads_each_update_and_its_resolve_time():
    pattern = [1, 0, 1, 1, 0]
    t, q, clock = clock_and_q(pattern, resolve=80e-12)
    decisions, resolve = comparator.held_decisions(t, q, clock, VDD, PERIOD / 2)
    assert list(decisions) == pattern[:len(decisions)]
    assert len(decisions) == len(pattern)
    assert np.max(resolve) == pytest.approx(80e-12, abs=3e-12)
    assert resolve.size == 4


def test_held_decisions_fails_on_a_reset_level_at_the_rising_edge():
    # Q dips toward the reset level during the reset phase of the third update
    t, q, clock = clock_and_q([1, 0, 1, 0], glitch=1e-9 + 2 * PERIOD + 3e-9)
    with pytest.raises(MeasureError):
        comparator.held_decisions(t, q, clock, VDD, PERIOD / 2)


def test_held_decisions_passes_the_same_waveform_without_the_dip():
    t, q, clock = clock_and_q([1, 0, 1, 0])
    decisions, _ = comparator.held_decisions(t, q, clock, VDD, PERIOD / 2)
    assert list(decisions) == [1, 0, 1, 0]


def test_held_decisions_fails_on_slow_resolution():
    t, q, clock = clock_and_q([1, 0, 1], resolve=3e-9)
    with pytest.raises(MeasureError):
        comparator.held_decisions(t, q, clock, VDD, PERIOD / 2)


def test_held_decisions_fails_without_clock_edges():
    t = np.linspace(0, 10e-9, 100)
    with pytest.raises(MeasureError):
        comparator.held_decisions(t, np.zeros_like(t), np.full_like(t, VDD), VDD, PERIOD / 2)


def test_bisect_step_moves_the_right_end():
    assert comparator.bisect_step(-0.1, 0.1, 1) == (-0.1, 0.0)
    assert comparator.bisect_step(-0.1, 0.1, 0) == (0.0, 0.1)
    low, high = -0.1, 0.1
    threshold = 0.0123
    for _ in range(20):
        low, high = comparator.bisect_step(low, high, int(0.5 * (low + high) > threshold))
    assert 0.5 * (low + high) == pytest.approx(threshold, abs=1e-6)


def test_bisect_step_rejects_garbled_input():
    with pytest.raises(MeasureError):
        comparator.bisect_step(0.1, -0.1, 1)
    with pytest.raises(MeasureError):
        comparator.bisect_step(-0.1, 0.1, 0.5)


def test_logic_levels_rejects_a_middle_level():
    assert list(comparator.logic_levels([0.01, 0.69], VDD)) == [0, 1]
    with pytest.raises(MeasureError):
        comparator.logic_levels([0.01, 0.35], VDD)
    with pytest.raises(MeasureError):
        comparator.logic_levels([], VDD)


def test_trim_levels_are_offset_binary():
    assert comparator.trim_levels(64) == [0, 0, 0, 0, 0, 0, 1]
    assert comparator.trim_levels(0) == [0] * 7
    assert comparator.trim_levels(127) == [1] * 7
    assert comparator.trim_levels(65) == [1, 0, 0, 0, 0, 0, 1]
    with pytest.raises(ValueError):
        comparator.trim_levels(128)


def test_trim_monotonic_catches_a_carry_that_goes_the_wrong_way():
    falling = {code: 0.1 - 1.5e-3 * code for code in comparator.TRIM_CODES}
    assert comparator.trim_monotonic(falling)
    wrong = dict(falling)
    wrong[64] = falling[63] + 1.25e-3
    assert not comparator.trim_monotonic(wrong)
    # the order of the table must not matter
    assert not comparator.trim_monotonic(dict(reversed(list(wrong.items()))))
    assert comparator.trim_monotonic(dict(reversed(list(falling.items()))))
    with pytest.raises(MeasureError):
        comparator.trim_monotonic({64: 0.0})


def test_trim_range_of_an_offset_table():
    # 1.5 mV a code with its middle 20 mV above zero, so code 64 sits half a code below 20 mV
    table = {code: 0.020 + 1.5e-3 * (63.5 - code) for code in comparator.TRIM_CODES}
    figures = comparator.trim_range(table)
    assert figures["bottom"] == pytest.approx(0.020 - 1.5e-3 * 63.5)
    assert figures["top"] == pytest.approx(0.020 + 1.5e-3 * 63.5)
    assert figures["middle"] == pytest.approx(0.020)
    assert figures["centre"] == pytest.approx(0.01925)
    assert figures["step"] == pytest.approx(1.5e-3)


def test_trim_range_fails_on_swapped_ends_or_a_missing_code():
    table = {code: 1.5e-3 * (63.5 - code) for code in comparator.TRIM_CODES}
    swapped = dict(table)
    swapped[0], swapped[127] = table[127], table[0]
    with pytest.raises(MeasureError):
        comparator.trim_range(swapped)
    with pytest.raises(MeasureError):
        comparator.trim_range({code: value for code, value in table.items() if code != 127})
    garbled = dict(table)
    garbled[64] = float("nan")
    with pytest.raises(MeasureError):
        comparator.trim_range(garbled)


@pytest.mark.parametrize("arguments", [[], ["0.19", "0.2"], ["cm"]])
def test_range_mode_needs_one_common_mode(arguments):
    with pytest.raises(MeasureError):
        comparator.range_main(arguments)


def test_spice_number_reads_scale_suffixes():
    assert comparator.spice_number("2p") == pytest.approx(2e-12)
    assert comparator.spice_number("3.2e-09") == pytest.approx(3.2e-9)
    assert comparator.spice_number("1.5n") == pytest.approx(1.5e-9)
    with pytest.raises(ValueError):
        comparator.spice_number("2x")


# input-referred noise arithmetic

INSTANTS = 10e-12 * np.arange(10)
WIDTHS = np.full(10, 10e-12)


def flat(value, count=10):
    return np.full(count, value)


def test_instant_widths_reach_halfway_to_each_neighbour():
    widths = comparator.instant_widths([0.0, 2e-12, 6e-12, 7e-12])
    assert widths == pytest.approx([2e-12, 3e-12, 2.5e-12, 1e-12], rel=1e-9)
    assert comparator.instant_widths(INSTANTS) == pytest.approx(WIDTHS, rel=1e-9)
    with pytest.raises(MeasureError):
        comparator.instant_widths([0.0, 2e-12, 1e-12])
    with pytest.raises(MeasureError):
        comparator.instant_widths([0.0])


def test_white_noise_through_a_known_sensitivity_gives_its_rms():
    # 1e14 V/C for 100 ps on 4e-24 A^2/Hz: 2e-24 * 1e28 * 1e-10 = 2e-6 V^2
    parts = comparator.device_variances({"xa": flat(1e14)}, WIDTHS, {"n1": flat(4e-24)}, {"n1": ("xa", "0")})
    assert np.sqrt(parts["n1"]) == pytest.approx(np.sqrt(2e-6), rel=1e-9)


def test_a_factor_of_two_in_density_or_sensitivity_shows_in_sigma():
    terminals = {"n1": ("xa", "vdd")}
    base = comparator.device_variances({"xa": flat(1e14)}, WIDTHS, {"n1": flat(4e-24)}, terminals)["n1"]
    double_s = comparator.device_variances({"xa": flat(1e14)}, WIDTHS, {"n1": flat(8e-24)}, terminals)["n1"]
    double_h = comparator.device_variances({"xa": flat(2e14)}, WIDTHS, {"n1": flat(4e-24)}, terminals)["n1"]
    assert np.sqrt(double_s / base) == pytest.approx(np.sqrt(2), rel=1e-9)
    assert np.sqrt(double_h / base) == pytest.approx(2, rel=1e-9)


def test_a_device_between_two_kicked_nodes_sees_their_difference_either_way_round():
    sensitivity = {"xa": flat(1e14), "oa": flat(3e14)}
    forward = comparator.device_variances(sensitivity, WIDTHS, {"n1": flat(4e-24)}, {"n1": ("oa", "xa")})["n1"]
    backward = comparator.device_variances(sensitivity, WIDTHS, {"n1": flat(4e-24)}, {"n1": ("xa", "oa")})["n1"]
    assert forward == pytest.approx(backward, rel=1e-12)
    assert forward == pytest.approx(2e-24 * 4e28 * 1e-10, rel=1e-9)


def test_device_variances_reject_a_garbled_or_missing_density():
    with pytest.raises(MeasureError):
        comparator.device_variances({"xa": flat(1e14)}, WIDTHS, {"n1": flat(4e-24, 9)}, {"n1": ("xa", "0")})
    with pytest.raises(MeasureError):
        comparator.device_variances({"xa": flat(1e14)}, WIDTHS, {"n1": flat(np.nan)}, {"n1": ("xa", "0")})
    with pytest.raises(MeasureError):
        comparator.device_variances({"xa": flat(1e14)}, WIDTHS, {}, {"n1": ("xa", "0")})


def kick_records(responses, charge=20e-18, reference=0.001, gain=-15.0):
    """Records of kicks whose input-referred effect per coulomb is given by node."""
    return [(node, k, charge, reference + h * charge * gain) for node, values in responses.items()
            for k, h in enumerate(values)]


def sigma_from_records(records, terminals, reference=0.001, gain=-15.0):
    sensitivity = comparator.kick_sensitivities(records, reference, gain, 10)
    densities = {device: flat(4e-24) for device in terminals}
    return np.sqrt(sum(comparator.device_variances(sensitivity, WIDTHS, densities, terminals).values()))


TERMINALS = {"nina": ("xa", "tail"), "ninb": ("xb", "tail"), "nlpa": ("oa", "xa"), "nlpb": ("ob", "xb"),
             "ntail": ("tail", "vdd")}
SHAPES = {"xa": np.linspace(1e14, 0, 10), "xb": -np.linspace(0.9e14, 0, 10), "oa": flat(-5e13),
          "ob": flat(6e13), "tail": flat(1e13)}


def test_kick_sensitivities_recover_volts_per_coulomb():
    sensitivity = comparator.kick_sensitivities(kick_records(SHAPES), 0.001, -15.0, 10)
    for node, values in SHAPES.items():
        assert sensitivity[node] == pytest.approx(values, rel=1e-9, abs=1.0)


def test_a_kick_of_the_other_sign_leaves_sigma_unchanged():
    records = kick_records(SHAPES)
    flipped = [(node, k, -charge, 2 * 0.001 - response) if node == "oa" else (node, k, charge, response)
               for node, k, charge, response in records]
    assert sigma_from_records(flipped, TERMINALS) == pytest.approx(sigma_from_records(records, TERMINALS), rel=1e-12)


def test_a_missing_node_fails_or_changes_sigma():
    records = kick_records(SHAPES)
    without = [record for record in records if record[0] != "xb"]
    with pytest.raises(MeasureError):
        sigma_from_records(without, TERMINALS)
    kept = {device: ends for device, ends in TERMINALS.items() if "xb" not in ends}
    assert sigma_from_records(without, kept) < 0.9 * sigma_from_records(records, TERMINALS)


def test_kick_sensitivities_reject_missing_or_garbled_records():
    records = kick_records(SHAPES)
    with pytest.raises(MeasureError):
        comparator.kick_sensitivities(records[:-1], 0.001, -15.0, 10)
    garbled = list(records)
    garbled[3] = (garbled[3][0], garbled[3][1], garbled[3][2], np.nan)
    with pytest.raises(MeasureError):
        comparator.kick_sensitivities(garbled, 0.001, -15.0, 10)
    garbled[3] = (records[3][0], records[3][1], 0.0, records[3][3])
    with pytest.raises(MeasureError):
        comparator.kick_sensitivities(garbled, 0.001, -15.0, 10)
    with pytest.raises(MeasureError):
        comparator.kick_sensitivities(records + records[:1], 0.001, -15.0, 10)
    with pytest.raises(MeasureError):
        comparator.kick_sensitivities([], 0.001, -15.0, 10)
    with pytest.raises(MeasureError):
        comparator.kick_sensitivities(records, 0.001, 0.0, 10)


def test_flicker_of_one_over_f_adds_in_amplitude_over_its_band():
    frequencies = np.logspace(6, 11, 51)
    excess = {"n1": np.tile(1e-12 / frequencies, (10, 1))}
    variance = comparator.device_flicker({"xa": flat(1e14)}, WIDTHS, excess, {"n1": ("xa", "0")}, frequencies,
                                         low=1e6, high=1e8)["n1"]
    assert variance == pytest.approx((1e14 * 1e-10) ** 2 * 1e-12 * np.log(100), rel=1e-6)
    # opposite signs in one decision cancel for a slow current
    cancel = np.where(np.arange(10) < 5, 1e14, -1e14)
    assert comparator.device_flicker({"xa": cancel}, WIDTHS, excess, {"n1": ("xa", "0")}, frequencies,
                                     low=1e6, high=1e8)["n1"] == pytest.approx(0.0, abs=1e-30)


def write_spectra(path, frequencies, columns):
    data = np.column_stack([part for column in columns for part in (frequencies, column)])
    np.savetxt(path, data)


def test_read_device_spectra_squares_each_device(tmp_path):
    frequencies = np.logspace(6, 11, 51)
    path = tmp_path / "k0_h3.txt"
    write_spectra(path, frequencies, [np.full(51, 2e-12), np.full(51, 1e-12)])
    spectra = comparator.read_device_spectra(path, ["nina_xr", "nlpa_xr"], frequencies)
    assert spectra["nina_xr"] == pytest.approx(np.full(51, 4e-24), rel=1e-9)
    assert spectra["nlpa_xr"] == pytest.approx(np.full(51, 1e-24), rel=1e-9)


def test_read_device_spectra_fails_on_a_missing_or_garbled_file(tmp_path):
    frequencies = np.logspace(6, 11, 51)
    with pytest.raises(MeasureError):
        comparator.read_device_spectra(tmp_path / "absent.txt", ["nina_xr"], frequencies)
    path = tmp_path / "k0_h3.txt"
    path.write_text("1e6 2e-12\nnot a number\n")
    with pytest.raises(MeasureError):
        comparator.read_device_spectra(path, ["nina_xr"], frequencies)
    write_spectra(path, frequencies, [np.full(51, 2e-12)])
    with pytest.raises(MeasureError):
        comparator.read_device_spectra(path, ["nina_xr", "nlpa_xr"], frequencies)
    with pytest.raises(MeasureError):
        comparator.read_device_spectra(path, ["nina_xr"], frequencies * 1.1)
    for bad in (np.full(51, np.nan), np.zeros(51), np.full(51, -1e-12), np.full(51, 1e-6)):
        write_spectra(path, frequencies, [bad])
        with pytest.raises(MeasureError):
            comparator.read_device_spectra(path, ["nina_xr"], frequencies)


def test_channel_terminals_keep_devices_on_kicked_nodes():
    devices = [("nina_xr", ["xr.xa", "rinp", "xr.tail", "vdd"], []),
               ("nlna_xr", ["xr.oa", "xr.ob", "0", "0"], []),
               ("nian_xr", ["xr.ia", "xr.oa", "0", "0"], []),
               ("ca0_xr", ["xr.oa", "xr.ca0"], [])]
    terminals, sensed = comparator.channel_terminals(devices, "xr")
    assert terminals == {"nina_xr": ("xa", "tail"), "nlna_xr": ("oa", "0")}
    assert sensed == {"nina_xr": "xr.xa", "nlna_xr": "xr.oa"}
    with pytest.raises(MeasureError):
        comparator.channel_terminals(devices + [("nta0_xr", ["xr.ca0", "t0", "xr.oa", "0"], [])], "xr")


def ladder_waves(threshold, edge=100e-12, tau=20e-12):
    t = np.arange(0, 400e-12, 0.5e-12)
    clock = np.clip(0.7 - 0.7 * (t - edge + 5e-12) / 10e-12, 0, 0.7)
    gain = np.where(t > edge, -np.expm1((t - edge) / tau), 0.0)
    waves = [gain * (diff - threshold) for diff in comparator.LADDER]
    return t, clock, waves, gain


def test_ladder_points_find_edge_threshold_and_linear_time():
    t, clock, waves, gain = ladder_waves(-1.2e-3)
    edge, threshold, linear = comparator.ladder_points(t, clock, waves, comparator.LADDER, 0.7)
    assert edge == pytest.approx(100e-12, abs=0.1e-12)
    assert threshold == pytest.approx(-1.2e-3, abs=1e-7)
    assert linear == pytest.approx(100e-12 + 20e-12 * np.log(1 + comparator.LADDER_GAIN), abs=0.5e-12)


def test_ladder_points_fail_outside_the_ladder_or_without_gain():
    t, clock, waves, gain = ladder_waves(-9e-3)
    with pytest.raises(MeasureError):
        comparator.ladder_points(t, clock, waves, comparator.LADDER, 0.7)
    t, clock, waves, gain = ladder_waves(0.0, tau=1e-9)
    with pytest.raises(MeasureError):
        comparator.ladder_points(t, clock, waves, comparator.LADDER, 0.7)
    t, clock, waves, gain = ladder_waves(0.0)
    with pytest.raises(MeasureError):
        comparator.ladder_points(t, clock, waves[::-1], comparator.LADDER[::-1], 0.7)


def test_white_samples_carry_their_density():
    rng = np.random.default_rng(5)
    times = 100e-12 * np.arange(20)
    points = comparator.white_samples(times, comparator.instant_widths(times), flat(4e-24, 20), 2e-12, rng)
    values = np.array([i for _, i in points[1:-1]])
    assert np.std(values) == pytest.approx(np.sqrt(4e-24 / 4e-12), rel=0.05)
    assert points[0][1] == 0.0 and points[-1][1] == 0.0
    assert np.all(np.diff([t for t, _ in points]) > 0)
    with pytest.raises(MeasureError):
        comparator.white_samples(times, comparator.instant_widths(times), flat(4e-24, 19), 2e-12, rng)


def test_probit_fit_recovers_threshold_and_noise():
    rng = np.random.default_rng(2)
    diffs = rng.uniform(-4e-3, 4e-3, 400)
    decisions = (diffs + rng.normal(0, 1.5e-3, diffs.size) > 0.5e-3).astype(int)
    mu, sigma = comparator.probit_fit(diffs, decisions)
    assert mu == pytest.approx(0.5e-3, abs=0.3e-3)
    assert sigma == pytest.approx(1.5e-3, rel=0.2)
    # a decision that follows the input's sign the other way round is not a noisy comparator
    with pytest.raises(MeasureError):
        comparator.probit_fit(diffs, np.ones(diffs.size, int))
    with pytest.raises(MeasureError):
        comparator.probit_fit(diffs, decisions[:-1])


def test_normal_cdf_matches_known_values():
    assert comparator.normal_cdf([0.0, 1.0, -1.0, 2.0]) == pytest.approx([0.5, 0.841345, 0.158655, 0.977250],
                                                                         abs=1e-6)


def test_quiet_run_keeps_its_rerun_notice_off_stderr(monkeypatch, tmp_path, capsys):
    steps = []

    def run(text, folder, name, minutes=30):
        steps.append(next(line for line in text.split("\n") if line.startswith("tran ")))
        if len(steps) == 1:
            raise comparator.ngspice.SimulationError(f"{name}: doAnalyses: TRAN: Timestep too small")
        return {}, 0.0

    monkeypatch.setattr(comparator.ngspice, "run", run)
    notes = []
    comparator.quiet_run("* deck\ntran 2p 1e-10 0 2p\n.end", tmp_path, "kicks", notes)
    assert len(steps) == 2 and steps[0] != steps[1]
    assert len(notes) == 1 and notes[0].startswith("comparator: kicks stopped with a time step too small")
    assert capsys.readouterr().err == ""


def test_the_kick_deck_searches_by_dynamic_gmin_stepping_alone(tmp_path):
    text = comparator.noise_deck(tmp_path, "kicks", {"R": 0.0}, 0.19, 1e-10, ["rq"], control=comparator.KICK_SEARCH)
    lines = text.split("\n")
    start = lines.index(".control")
    assert lines[start + 1:start + 3] == ["set dyngmin", "optran 0 1 0 0 10u 0"]
    assert "noopiter" in next(line for line in lines if line.startswith(".options"))
