import pickle
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import detector  # noqa: E402
from habqdll.measure import MeasureError  # noqa: E402

T = 312.5e-12


def ideal_output(delay_ps, gain=6.4, null_ps=78.125 + 0.7):
    """Filtered mixer output in mV: positive when the tap is early, triangle law near quadrature."""
    return gain * (null_ps - np.asarray(delay_ps, float))


def test_null_fit_recovers_gain_and_null():
    delays = 78.125 + np.array([-10, -3, -1, 0, 1, 3, 10])
    slope, null = detector.null_fit(delays, ideal_output(delays), 3.5)
    assert slope == pytest.approx(-6.4, rel=1e-6)
    assert null == pytest.approx(78.825, abs=1e-6)


def test_null_fit_ignores_order_and_far_points():
    delays = 78.125 + np.array([10, -1, 3, 0, -10, 1, -3])
    outputs = ideal_output(delays)
    # far points bend over as the triangle law saturates; they must not enter the fit
    outputs[np.abs(delays - 78.125) > 5] *= 0.5
    slope, null = detector.null_fit(delays, outputs, 3.5)
    assert slope == pytest.approx(-6.4, rel=1e-6)
    assert null == pytest.approx(78.825, abs=1e-6)


def test_null_fit_keeps_the_sign_of_a_reversed_detector():
    delays = 78.125 + np.array([-3, -1, 0, 1, 3])
    slope, null = detector.null_fit(delays, -ideal_output(delays, null_ps=77.0), 3.5)
    assert slope == pytest.approx(6.4, rel=1e-6)
    assert null == pytest.approx(77.0, abs=1e-6)


def test_null_fit_fails_without_a_sign_change_or_with_garbled_input():
    delays = np.array([70.0, 75.0, 80.0])
    with pytest.raises(MeasureError):
        detector.null_fit(delays, np.array([3.0, 2.0, 1.0]), 3.5)
    with pytest.raises(MeasureError):
        detector.null_fit(delays, np.array([3.0, -2.0]), 3.5)
    with pytest.raises(MeasureError):
        detector.null_fit(delays, np.array([3.0, -2.0, 1.0]), 3.5)


def test_window_mean_of_a_ripple_on_a_level():
    t = np.linspace(0, 10e-9, 20001)
    v = 0.012 + 0.05 * np.sin(2 * np.pi * 2 / T * t)
    assert detector.window_mean(t, v, 5e-9, 5e-9 + 16 * T) == pytest.approx(0.012, abs=2e-5)
    assert detector.window_peak(t, v, 5e-9, 5e-9 + 16 * T, 0.012) == pytest.approx(0.05, rel=1e-3)


def test_window_mean_outside_the_run_fails():
    t = np.linspace(0, 10e-9, 101)
    with pytest.raises(MeasureError):
        detector.window_mean(t, np.zeros_like(t), 8e-9, 12e-9)
    with pytest.raises(MeasureError):
        detector.window_mean(t, np.zeros(5), 1e-9, 2e-9)


def test_settle_time_of_a_first_order_step():
    tau = 0.5e-9
    t = np.linspace(0, 20e-9, 40001)
    start = 5e-9
    v = np.where(t < start, 0.0, 0.06 * (1 - np.exp(-(t - start) / tau)))
    settle = detector.settle_time(t, v, start, 0.06, 0.02, T)
    # the mean over one period centred on the reported time is within 2 percent after 3.93 tau
    x = T / (2 * tau)
    assert settle == pytest.approx(tau * np.log(50 * np.sinh(x) / x), abs=25e-12)


def test_settle_time_fails_when_still_moving():
    t = np.linspace(0, 10e-9, 10001)
    v = t * 1e6
    with pytest.raises(MeasureError):
        detector.settle_time(t, v, 2e-9, 0.01, 0.02, T)


CELL = """.subckt demo A B VSS
* a comment
N1 A B VSS VSS nmos_lvt nfin=2
N2 B A VSS VSS pmos_lvt nfin=8
R1 A B {1k*rfac}
.ends
.subckt other A
N9 A A A A nmos_lvt nfin=2
.ends
"""


def draws(text):
    return [float(line.split("delvtrand=")[1]) for line in text.splitlines() if "delvtrand=" in line]


def test_mismatched_copies_one_cell_with_a_draw_per_device():
    text = detector.mismatched("demo", "demo_s3", 3, 0, CELL)
    assert text.splitlines()[0] == ".subckt demo_s3 A B VSS"
    assert text.splitlines()[-1] == ".ends"
    assert "N9" not in text
    values = draws(text)
    assert len(values) == 2
    assert values == draws(detector.mismatched("demo", "demo_x", 3, 0, CELL))
    assert values != draws(detector.mismatched("demo", "demo_x", 4, 0, CELL))
    assert values != draws(detector.mismatched("demo", "demo_x", 3, 1, CELL))
    assert draws(detector.mismatched("demo", "demo_n", 3, 0, CELL, sigma=0.0)) == [0.0, 0.0]


def test_mismatched_sigma_follows_the_fin_count():
    two, eight = [], []
    for seed in range(400):
        first, second = draws(detector.mismatched("demo", "d", seed, 0, CELL))
        two.append(first)
        eight.append(second)
    assert np.std(two) == pytest.approx(0.015, rel=0.1)
    assert np.std(eight) == pytest.approx(0.0075, rel=0.1)


def test_mismatched_fails_without_the_cell_or_a_fin_count():
    with pytest.raises(MeasureError):
        detector.mismatched("absent", "x", 1, 0, CELL)
    with pytest.raises(MeasureError):
        detector.mismatched("demo", "x", 1, 0, CELL.replace(" nfin=8", ""))
    with pytest.raises(MeasureError):
        detector.mismatched("demo", "x", 1, 0, CELL.split(".ends")[0])


def test_period_means_of_a_ripple_on_a_ramp():
    t = np.linspace(0, 4e-9, 40001)
    v = 0.01 + 1e6 * t + 0.05 * np.sin(2 * np.pi * 2 / T * t)
    centres, means = detector.period_means(t, v, 0.1e-9, T, 4e-9)
    assert centres.size == 12
    assert np.allclose(means, 0.01 + 1e6 * centres, atol=1e-5)
    with pytest.raises(MeasureError):
        detector.period_means(t, v, 3.9e-9, T, 4e-9)


@pytest.mark.parametrize("final", [12.5, -7.0])
def test_settled_level_and_time_constants_of_a_two_pole_tail(final):
    times = 1.5e-9 + T * np.arange(10)
    records = []
    for start in (30.0, -20.0, 5.0):
        means = final + start * np.exp(-times / 0.8e-9) - 0.5 * start * np.exp(-times / 1.6e-9)
        records.append((times, means))
    first, second = detector.joint_time_constants(records)
    assert first == pytest.approx(0.8e-9, abs=0.06e-9)
    assert second == pytest.approx(1.6e-9, abs=0.06e-9)
    for times, means in records:
        assert detector.settled_level(times, means, (first, second)) == pytest.approx(final, abs=0.05)
    # the last period alone would be far off
    assert abs(records[0][1][-1] - final) > 0.5


def test_settled_level_needs_enough_periods():
    with pytest.raises(MeasureError):
        detector.settled_level([1e-9, 2e-9, 3e-9], [1.0, 2.0, 3.0], (0.5e-9, 1e-9))


def test_bit_weights_from_the_probe_thresholds():
    values = {"W": 1.0, "W6L": 1.0 + 50.0, "W6H": 1.0 - 46.0}
    values.update({f"W{k}": 1.0 - 1.5 * 2 ** k for k in range(6)})
    centre, weights = detector.bit_weights(values)
    assert centre == 1.0
    assert weights == pytest.approx([1.5 * 2 ** k for k in range(6)] + [96.0])
    with pytest.raises(KeyError):
        detector.bit_weights({"W": 1.0})


def test_path_offset_is_half_the_difference_of_the_two_taps_paths():
    delays = {"N": {"tap": 78.1, "lo": 1.00, "rf": 0.90}, "S": {"tap": 78.1, "lo": 0.95, "rf": 1.05}}
    assert detector.path_offset(delays) == pytest.approx(0.10)
    swapped = {"N": {"tap": 78.1, "lo": 0.90, "rf": 1.00}, "S": {"tap": 78.1, "lo": 1.05, "rf": 0.95}}
    assert detector.path_offset(swapped) == pytest.approx(-0.10)
    assert detector.path_offset({"N": {"tap": 78.1}, "S": {"tap": 78.1}}) == 0.0


def test_front_channel_routes_each_mode():
    normal = "\n".join(detector.front_channel("A", "normal", False, 0.0, (None, "mixer")))
    swapped = "\n".join(detector.front_channel("A", "swap", True, 0.0, (None, "mixer")))
    assert "XAM AL ALB AR ARB 0 AMP AMN VREG 0 mixer" in normal
    assert "XAM AR ARB AL ALB VDD AMP AMN VREG 0 mixer" in swapped
    selected = "\n".join(detector.front_channel("A", "swap", False, 0.0, ("dsel", "mixer")))
    assert "VALS1 ALS1 0 {vdd}" in selected and "VARS0 ARS0 0 {vdd}" in selected
    assert "VALS0 ALS0 0 0" in selected and "VADM ADM 0 0" in selected
    with pytest.raises(MeasureError):
        detector.front_channel("A", "duty", False, 0.0, (None, "mixer"))


def test_front_channel_on_its_own_supply():
    lines = detector.front_channel("A", "normal", True, 0.0, ("dsel", "mixer"), supply="VREGT")
    text = "\n".join(lines)
    assert " VREG " not in text + " " and "{vreg}" not in text
    assert "VREGT" in text and "{vregt}" in text


def test_run_deck_retries_a_step_too_small_with_another_step(monkeypatch, tmp_path):
    seen = []

    def fake_run(text, folder, name, minutes=30):
        line = next(line for line in text.split("\n") if line.startswith("tran "))
        seen.append(line)
        if len(seen) < 3:
            raise detector.ngspice.SimulationError(f"{name}: doAnalyses: TRAN:  Timestep too small; time = 1e-10")
        return {}, 1.0

    monkeypatch.setattr(detector.comparator.ngspice, "run", fake_run)
    detector.comparator.run_deck("title\ntran 4.000e-12 8e-10 0 4.000e-12\n.end", tmp_path, "x")
    assert len(seen) == 3
    assert seen[0] == "tran 4.000e-12 8e-10 0 4.000e-12"
    assert seen[1] == "tran 3.120e-12 8e-10 0 3.120e-12"
    assert len(set(seen)) == 3


def test_run_deck_passes_other_errors_and_gives_up_after_the_ladder(monkeypatch, tmp_path):
    def other(text, folder, name, minutes=30):
        raise detector.ngspice.SimulationError(f"{name}: unknown subckt")

    monkeypatch.setattr(detector.comparator.ngspice, "run", other)
    with pytest.raises(detector.ngspice.SimulationError):
        detector.comparator.run_deck("title\ntran 4.000e-12 8e-10 0 4.000e-12\n.end", tmp_path, "x")
    calls = []

    def always(text, folder, name, minutes=30):
        calls.append(text)
        raise detector.ngspice.SimulationError(f"{name}: Timestep too small")

    monkeypatch.setattr(detector.comparator.ngspice, "run", always)
    with pytest.raises(detector.ngspice.SimulationError):
        detector.comparator.run_deck("title\ntran 4.000e-12 8e-10 0 4.000e-12\n.end", tmp_path, "x")
    assert len(calls) == len(detector.comparator.RETRY_STEPS)


def test_clock_source_starts_at_mid_rail_from_either_level():
    rising = detector.clock_source("VA", "SA", detector.pulse(0.0), 1)
    falling = detector.clock_source("VB", "SB", detector.pulse(0.0, False), -1)
    assert rising[0].startswith("VA SA VAM pulse(0 {vreg}")
    assert rising[1] == f"VAM VAM 0 pwl(0 {{vreg/2}} {detector.START_RAMP:.3e} 0)"
    assert falling[0].startswith("VB SB VBM pulse({vreg} 0")
    assert falling[1] == f"VBM VBM 0 pwl(0 {{-vreg/2}} {detector.START_RAMP:.3e} 0)"


def bisection(threshold, span=detector.SEARCH_SPAN, steps=detector.SEARCH_STEPS):
    low, high = -span, span
    for _ in range(steps):
        middle = 0.5 * (low + high)
        low, high = (low, middle) if middle > threshold else (middle, high)
    return 0.5 * (low + high) * 1e3


def fake_comparators(monkeypatch, thresholds):
    """Ideal comparators in place of the search decks; returns the probe keys of every deck."""
    decks = []

    def decide(folder, vdd, common, probes, inputs, subcircuits, name):
        decks.append(sorted(probes))
        return {key: int(inputs[key] > thresholds[key]) for key in probes}, 1.0

    monkeypatch.setattr(detector, "comparator_decisions", decide)
    return decks


THRESHOLDS = {"A": 0.0123, "B": -0.0411, "C": 0.0007, "D": 0.0660}


def test_grid_search_over_the_span_matches_plain_bisection(monkeypatch):
    decks = fake_comparators(monkeypatch, THRESHOLDS)
    probes = {key: ("sacomp", 64 + k) for k, key in enumerate(THRESHOLDS)}
    values, _ = detector.comparator_thresholds("unused", 0.7, 0.2, probes, [])
    for key, threshold in THRESHOLDS.items():
        assert values[key] == pytest.approx(bisection(threshold), abs=1e-9)
        assert abs(values[key] - threshold * 1e3) <= 0.5 * 200 / 256
    assert len(decks) == detector.SEARCH_STEPS


@pytest.mark.parametrize("miss_mv", [0.6, -0.6, 9.0, -9.0])
def test_grid_search_from_a_guess_finds_the_same_cell(monkeypatch, miss_mv):
    decks = fake_comparators(monkeypatch, THRESHOLDS)
    probes = {key: ("sacomp", 64 + k) for k, key in enumerate(THRESHOLDS)}
    guesses = {key: value * 1e3 + miss_mv for key, value in THRESHOLDS.items()}
    values, _ = detector.comparator_thresholds("unused", 0.7, 0.2, probes, [], guesses=guesses)
    for key, threshold in THRESHOLDS.items():
        assert values[key] == pytest.approx(bisection(threshold), abs=1e-9)
    # a close guess takes three decks, a far one checks the end of its bracket and goes on
    assert len(decks) == 3 if abs(miss_mv) < 1 else len(decks) > 4


def test_grid_search_shares_a_comparator_between_equal_probes(monkeypatch):
    decks = fake_comparators(monkeypatch, {"W5": 0.03, "W6H": 0.03, "S1": -0.02})
    probes = {"W5": ("sacomp", 96), "W6H": ("sacomp", 96), "S1": ("sacomp_s1", 64)}
    values, _ = detector.comparator_thresholds("unused", 0.7, 0.2, probes, [])
    assert values["W5"] == values["W6H"] == pytest.approx(bisection(0.03), abs=1e-9)
    assert all(len(deck) == 2 for deck in decks)


@pytest.mark.parametrize("threshold", [0.0995, -0.0995, 0.2])
def test_grid_search_fails_outside_the_span(monkeypatch, threshold):
    fake_comparators(monkeypatch, {"A": threshold})
    with pytest.raises(MeasureError):
        detector.comparator_thresholds("unused", 0.7, 0.2, {"A": ("sacomp", 64)}, [])
    with pytest.raises(MeasureError):
        detector.comparator_thresholds("unused", 0.7, 0.2, {"A": ("sacomp", 64)}, [], guesses={"A": 90.0})


def test_search_deck_holds_the_output_latch_and_reads_half_a_nanosecond_after_the_fall(tmp_path):
    text, vectors = detector.comparator_text(tmp_path, 0.22, {"A": ("sacomp", 64), "B": ("sacomp_s1", 70)},
                                             {"A": 0.004, "B": -0.002}, [], "search")
    lines = text.split("\n")
    assert ".ic v(CAQ)=0 v(CAQB)={vdd}" in lines and ".ic v(CBQ)=0 v(CBQB)={vdd}" in lines
    assert not any(line.startswith(".nodeset") for line in lines)
    assert vectors == ["CAQ", "CBQ"]
    sources = {line.split()[0]: float(line.split()[3]) for line in lines if line.startswith(("VCAP ", "VCAN "))}
    assert sources == pytest.approx({"VCAP": 0.222, "VCAN": 0.218})
    assert any(line.startswith("XCB ") and line.endswith(" sacomp_s1") for line in lines)
    clock = next(line for line in lines if line.startswith("VCK "))
    tran = next(line for line in lines if line.startswith("tran "))
    fall = detector.comparator.spice_number(clock.split()[5])
    read = detector.comparator.spice_number(tran.split()[2])
    assert read - fall == pytest.approx(0.5e-9)
    assert ".options method=trap noopiter rshunt=1e10" in lines


def test_search_update_rejects_a_garbled_decision_or_point():
    with pytest.raises(MeasureError):
        detector.search_update([0, 256, True, True], 128, 2)
    with pytest.raises(MeasureError):
        detector.search_update([10, 11, False, True], 40, 0)


DECK = """front
R1 A B 1k
.ic v(AFP)=0.2 v(XAF.MP)=0.2
.nodeset v(CQ)=0
.options method=trap noopiter rshunt=1e10
.control
tran 4p 1n 0 4p
.endc
.end"""


def test_nodesets_cover_every_free_node_and_drop_noopiter():
    values = {"afp": 0.21, "xaf.mp": 0.21, "cq": 0.7, "b": 0.3, "xas.lsb0": 1e-9, "nkl": 0.4, "xnks.lsb0": 0.0}
    text = detector.with_nodesets(DECK.replace("R1 A B 1k", "R1 A B 1k\nXAS A B dsel"), values)
    lines = text.split("\n")
    nodesets = [line for line in lines if line.startswith(".nodeset v(b)")]
    assert nodesets == [".nodeset v(b)=3.000000e-01 v(xas.lsb0)=1.000000e-09"]
    assert lines.index(nodesets[0]) < lines.index(".options method=trap rshunt=1e10")
    assert "noopiter" not in text and ".nodeset v(CQ)=0" in text
    with pytest.raises(MeasureError):
        detector.with_nodesets(DECK.replace(".options", "*"), values)


LOG = """Circuit: detector front end
Doing analysis at TEMP = 25.000000 and TNOM = 27.000000
Initial Transient Solution
--------------------------

Node                                   Voltage
----                                   -------
vdd                                        0.7
snl                                     0.2485
xns.lsb0                           1.84263e-09
N.XNS.NLS0AN#t                        0.4
vdd#branch                        -1.2e-05

No. of Data Rows : 1291
"""


def test_initial_solution_reads_every_node_voltage_and_no_current():
    values = detector.initial_solution(LOG.replace("vdd#branch", "xnm.la 0.25\nvdd#branch"))
    assert values == {"vdd": 0.7, "snl": 0.2485, "xns.lsb0": 1.84263e-09, "xnm.la": 0.25}


def test_newton_start_reads_a_log_or_gives_none(tmp_path, capsys):
    log = tmp_path / "nominal.log"
    log.write_text(LOG)
    assert detector.newton_start(log, "duty", "the seed deck") == detector.initial_solution(LOG)
    log.write_text(LOG.replace("Initial Transient Solution", "Operating point"))
    assert detector.newton_start(log, "duty", "the seed deck") is None
    assert "duty:" in capsys.readouterr().err
    with pytest.raises(OSError):
        detector.newton_start(tmp_path / "absent.log", "duty", "the seed deck")


def test_initial_solution_fails_without_a_listing():
    with pytest.raises(MeasureError):
        detector.initial_solution(LOG.replace("Initial Transient Solution", "Operating point"))
    with pytest.raises(MeasureError):
        detector.initial_solution("Initial Transient Solution\n----\n\nNode Voltage\n---- ----\nvdd#branch 1e-5\n")
    with pytest.raises(MeasureError):
        detector.initial_solution("Initial Transient Solution\n\nNode Voltage\n---- ----\nvdd 0.7x\n")


# the seeds' result from their own process, and the final thresholds of a stage

def test_seed_result_is_read_from_its_pickle(tmp_path):
    result = {"nominal": {"trim_code": 70}, "seeds": {3: {}}, "check": 1, "cpu": 3.0}
    (tmp_path / "seeds.pickle").write_bytes(pickle.dumps(result))
    assert detector.seed_result(tmp_path / "seeds.pickle") == result


@pytest.mark.parametrize("content", [b"garbled", pickle.dumps({"nominal": {}, "cpu": 1.0}), pickle.dumps([1])])
def test_a_seed_result_that_is_garbled_or_short_fails(tmp_path, content):
    (tmp_path / "seeds.pickle").write_bytes(content)
    with pytest.raises(ValueError):
        detector.seed_result(tmp_path / "seeds.pickle")
    with pytest.raises(OSError):
        detector.seed_result(tmp_path / "missing.pickle")


def test_start_seeds_hands_the_state_and_the_seeds_to_the_seed_stage(monkeypatch, tmp_path):
    seen = {}

    class Stand:
        def __init__(self, code, args, log, output, minutes):
            seen.update(code=code, args=args, output=output)

    monkeypatch.setattr(detector.ngspice, "Beside", Stand)
    detector.start_seeds({"folder": str(tmp_path), "cpu": 2.0}, (4, 9))
    assert pickle.loads((tmp_path / "nominal_stage.pickle").read_bytes()) == {"folder": str(tmp_path), "cpu": 2.0}
    assert seen["args"][2:] == [4, 9] and seen["output"] == tmp_path / "seed_stage.pickle"
    assert "detector.seed_stage(state" in seen["code"]


@pytest.mark.parametrize("level, residual", [(2.0, 2.0), (-3.0, -3.0)])
def test_final_thresholds_give_the_residual_at_the_measured_threshold(monkeypatch, tmp_path, level, residual):
    # a detector 'level' mV at quadrature falling 1 mV/ps meets a measured threshold of 0 mV 'level' ps late
    monkeypatch.setattr(detector.ngspice, "corner", lambda: {"vdd": 0.7, "name": "tt"})
    seen = {}

    def thresholds(folder, vdd, common, probes, subcircuits, name, guesses):
        seen.update(probes=probes, guesses=guesses, name=name)
        return {key: 0.0 for key in probes}, 1.5

    monkeypatch.setattr(detector, "comparator_thresholds", thresholds)
    table = np.full(128, 0.4)
    rows = {7: {"trim_code": 70, "table": table, "normal": (level, -1.0), "range_end": False},
            8: {"trim_code": None, "table": table, "normal": (level, -1.0), "range_end": True, "residual_ps": np.nan}}
    state = {"folder": str(tmp_path), "common": {"N": 0.25}}
    result, cpu = detector.final_thresholds(state, rows, {7: "sacomp_s7", 8: "sacomp_s8"}, [], "final")
    assert cpu == 1.5 and seen["probes"] == {"F7": ("sacomp_s7", 70)} and seen["guesses"] == {"F7": 0.4}
    assert set(result) == {7, 8} and np.isnan(result[8]["residual_ps"])
    assert result[7]["residual_ps"] == pytest.approx(residual)
    assert result[7]["summed_threshold_mv"] == 0.4 and result[7]["table"][70] == 0.0 and table[70] == 0.4


# slopes along the line's supply path, the second set of draws and the range ends

def test_path_supply_lowers_vreg_by_the_path_step_over_the_line_gain():
    assert detector.path_supply(0.45, 0.4) == pytest.approx(0.45 - detector.PATH_PS / 0.4 * 1e-3)
    assert detector.path_supply(0.45, 0.2) < detector.path_supply(0.45, 0.4) < 0.45
    for gain in (0.0, -0.4, float("nan")):
        with pytest.raises(MeasureError):
            detector.path_supply(0.45, gain)


@pytest.mark.parametrize("normal, swap", [(-6.0, -8.0), (-8.0, -6.0)])
def test_path_slopes_come_from_each_mode_and_its_path_channel(normal, swap):
    tap = {"N": {"tap": 78.1}, "S": {"tap": 78.2}, "NP": {"tap": 82.1}, "SP": {"tap": 82.2}}
    levels = {"N": 5.0, "S": -5.0, "NP": 5.0 + 4 * normal, "SP": -5.0 + 4 * swap}
    slopes = detector.path_slopes(levels, tap)
    assert slopes == {"normal": pytest.approx(normal), "swap": pytest.approx(swap)}


def test_path_slopes_fail_when_the_path_channel_left_the_tap_in_place_or_is_missing():
    levels = {"N": 5.0, "S": -5.0, "NP": -19.0, "SP": -29.0}
    still = {"N": {"tap": 78.1}, "S": {"tap": 78.2}, "NP": {"tap": 78.1}, "SP": {"tap": 82.2}}
    with pytest.raises(MeasureError):
        detector.path_slopes(levels, still)
    moved = dict(still, NP={"tap": 82.1})
    with pytest.raises(KeyError):
        detector.path_slopes({"N": 5.0, "S": -5.0}, moved)


def test_second_set_draws_one_stream_over_the_three_cells_in_file_order():
    import random

    seed = detector.SECOND_SEEDS[4]
    texts, names = detector.seed_cells(seed)
    assert names == {"dsel": f"dsel_s{seed}", "mixer": f"mixer_s{seed}", "sacomp": f"sacomp_s{seed}"}
    stream = random.Random(seed)
    expected = []
    for cell in ("dsel", "mixer", "sacomp"):
        for line in (ROOT / "spice" / f"{cell}.sp").read_text().splitlines():
            words = line.split()
            if words and words[0][0] in "Nn":
                fins = float(next(w for w in words if w.lower().startswith("nfin=")).split("=")[1])
                expected.append(round(stream.gauss(0.0, 0.015 * np.sqrt(2 / fins)), 6))
    assert [value for text in texts for value in draws(text)] == expected
    first, _ = detector.seed_cells(5)
    assert [value for text in first for value in draws(text)] != expected


def report_row(residual, range_end=False):
    return {"front_null_ps": 1.0, "swapped_null_ps": -1.0, "slopes": {"normal": -6.0, "swap": -7.0},
            "tmode_mv": (-3.0, 3.0), "untrimmed_ps": 2.0, "offset_code": 63, "offset_trimmed_ps": 1.0,
            "swap_code": 127 if range_end else 70, "trim_code": None if range_end else 60,
            "residual_ps": np.nan if range_end else residual, "selector_ps": 0.01, "range_end": range_end}


def test_report_prints_each_set_and_no_residual_for_a_set_with_a_range_end(capsys):
    seeds = {seed: report_row(0.5 if seed % 2 else -0.5) for seed in detector.SEEDS}
    seeds |= {seed: report_row(0.1, range_end=seed == 1005) for seed in detector.SECOND_SEEDS}
    figures = detector.report({"seeds": seeds, "check": 1, "cpu": 10.0})
    printed = capsys.readouterr().out
    # six residuals of +0.5 and six of -0.5: mean 0, sigma 0.522, so the figure is 3 sigma
    assert figures["first"] == pytest.approx(3 * np.std([0.5, -0.5] * 6, ddof=1)) and figures["second"] is None
    assert "detector_range_ends = 0" in printed and "detector_range_ends_second = 1" in printed
    assert "detector_residual_ps = 1.567" in printed and "detector_residual_second_ps" not in printed
