import json
import sys
import types
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "rtl" / "tb"))
sys.path.insert(0, str(ROOT))

import closed_loop  # noqa: E402
import rtl as bench  # noqa: E402

CASES = ROOT / "tests" / "cases"


# results file

def test_all_passed_counts_every_case():
    passed, failed = bench.read_results(CASES / "rtl_results_pass.xml")
    assert passed == ["cold_start", "null_near_a_range_end/band=0/null=0p5", "vdd_step_in_lock/step=minus_35mv"]
    assert failed == []


def test_failure_error_and_skip_all_count_as_failed():
    passed, failed = bench.read_results(CASES / "rtl_results_fail.xml")
    assert passed == ["cold_start", "hold_off_the_null"]
    assert failed == ["input_at_4p2ghz_raises_error", "swap_trim_on_a_timing_offset/timing=plus_4ps",
                      "dither_at_4ghz"]


def test_garbled_results_fail():
    with pytest.raises(bench.ResultsError):
        bench.read_results(CASES / "rtl_results_garbled.xml")


def test_results_without_cases_fail():
    with pytest.raises(bench.ResultsError):
        bench.read_results(CASES / "rtl_results_empty.xml")


def test_missing_results_fail(tmp_path):
    with pytest.raises(bench.ResultsError):
        bench.read_results(tmp_path / "results.xml")


def test_a_case_without_a_name_fails(tmp_path):
    path = tmp_path / "results.xml"
    path.write_text((CASES / "rtl_results_pass.xml").read_text().replace('name="cold_start"', 'name=""'))
    with pytest.raises(bench.ResultsError):
        bench.read_results(path)


def test_a_case_listed_twice_fails(tmp_path):
    path = tmp_path / "results.xml"
    text = (CASES / "rtl_results_pass.xml").read_text()
    path.write_text(text.replace('name="vdd_step_in_lock/step=minus_35mv"', 'name="cold_start"'))
    with pytest.raises(bench.ResultsError):
        bench.read_results(path)


def test_other_xml_fails(tmp_path):
    path = tmp_path / "results.xml"
    path.write_text("<?xml version='1.0'?><deck><testcase name='cold_start'/></deck>")
    with pytest.raises(bench.ResultsError):
        bench.read_results(path)


# figures

def test_figures_read_back_and_absent_figures_are_none(tmp_path):
    path = tmp_path / "figures.json"
    assert bench.read_figures(path) == {}
    path.write_text(json.dumps({"dither_spread_lsb": 1.0, "vdd_step_plus_excursion_ps": 0.33}))
    assert bench.read_figures(path) == {"dither_spread_lsb": 1.0, "vdd_step_plus_excursion_ps": 0.33}


@pytest.mark.parametrize("text", ['{"dither_spread_lsb": NaN}', '{"dither_spread_lsb": "1"}', '[1, 2]',
                                  '{"dither_spread_lsb": 1'])
def test_garbled_figures_fail(tmp_path, text):
    path = tmp_path / "figures.json"
    path.write_text(text)
    with pytest.raises(bench.ResultsError):
        bench.read_figures(path)


# the bench's own exit and printout, with the run replaced by a committed results file

def fake_runner(monkeypatch, tmp_path, results, figures=None):
    def run(folder, params, pattern=None):
        if figures is not None:
            (Path(folder) / "figures.json").write_text(json.dumps(figures))
        return results

    monkeypatch.setitem(sys.modules, "runner", types.SimpleNamespace(run=run))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))


def test_failed_cases_are_figures_and_listed(monkeypatch, tmp_path, capsys):
    fake_runner(monkeypatch, tmp_path, CASES / "rtl_results_fail.xml", {"dither_spread_lsb": 2})
    assert bench.main([]) == 0
    captured = capsys.readouterr()
    lines = captured.out.splitlines()
    assert "passed = 2" in lines and "failed = 3" in lines and "cases = 5" in lines
    assert "dither_spread_lsb = 2" in lines
    assert "listed miss: input_at_4p2ghz_raises_error" in captured.err
    assert "listed miss: dither_at_4ghz" in captured.err


def test_missing_results_stop_the_bench(monkeypatch, tmp_path, capsys):
    fake_runner(monkeypatch, tmp_path, tmp_path / "nothing.xml")
    assert bench.main([]) != 0
    assert "passed =" not in capsys.readouterr().out


def test_a_crashed_simulation_stops_the_bench(monkeypatch, tmp_path, capsys):
    def run(folder, params, pattern=None):
        sys.exit(3)

    monkeypatch.setitem(sys.modules, "runner", types.SimpleNamespace(run=run))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert bench.main([]) != 0
    assert "failed =" not in capsys.readouterr().out


def test_the_plant_is_the_committed_tt_fit(monkeypatch, tmp_path, capsys):
    used = []

    def run(folder, params, pattern=None):
        used.append(Path(params))
        return CASES / "rtl_results_pass.xml"

    monkeypatch.setitem(sys.modules, "runner", types.SimpleNamespace(run=run))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("HABQDLL_MODEL_PARAMS", raising=False)
    assert bench.main([]) == 0
    assert used == [ROOT / "habqdll" / "params" / "tt.json"]
    assert "fixed plant, the committed tt fit" in capsys.readouterr().err

    other = tmp_path / "other.json"
    monkeypatch.setenv("HABQDLL_MODEL_PARAMS", str(other))
    assert bench.main([]) == 0
    assert used[-1] == other
    assert "fixed plant" not in capsys.readouterr().err


def test_missing_model_parameters_stop_the_run(tmp_path):
    import runner
    from habqdll.model import ModelError

    with pytest.raises(ModelError):
        runner.run(tmp_path, tmp_path / "model_params_tt.json")


# pin decoding and calibration arithmetic of the closed loop

def test_band_loads_decode_as_a_thermometer():
    assert [closed_loop.band_from_bt(bt) for bt in (0b000, 0b001, 0b011, 0b111)] == [0, 1, 2, 3]
    for garbled in (0b010, 0b100, 0b110, 0b101):
        with pytest.raises(closed_loop.BenchError):
            closed_loop.band_from_bt(garbled)


def test_detector_selects_decode_every_mode():
    pins = {0: (1, 2, 0, 0), 1: (2, 1, 0, 0), 2: (2, 4, 0, 0), 3: (1, 2, 1, 0), 4: (4, 2, 1, 0), 5: (1, 2, 0, 1),
            6: (2, 1, 0, 1)}
    assert {mode: closed_loop.mode_from_selects(*selects) for mode, selects in pins.items()} == {m: m for m in pins}
    with pytest.raises(closed_loop.BenchError):
        closed_loop.mode_from_selects(4, 1, 0, 0)
    with pytest.raises(closed_loop.BenchError):
        closed_loop.mode_from_selects(0, 2, 0, 0)


def test_swap_arithmetic_rounds_the_half_toward_the_offset_trim():
    assert closed_loop.swap_result(54, 67, 54) == 48
    assert closed_loop.swap_result(54, 41, 54) == 60
    # the half of Vs - Vn, not of Vs - V0
    assert closed_loop.swap_result(64, 97, 62) == 47
    assert closed_loop.swap_result(64, 30, 64) == 81
    assert closed_loop.swap_result(64, 29, 63) == 81
    assert closed_loop.swap_result(64, 29, 65) == 82


def test_mean_rounds_a_half_up():
    assert closed_loop.mean_code(65, 62) == 64
    assert closed_loop.mean_code(62, 65) == 64
    assert closed_loop.mean_code(60, 62) == 61


def test_state_sequence_and_spans():
    rows = [{"state": s, "mode": m} for s, m in [(0, 0), (0, 0), (1, 5), (1, 6), (2, 0), (3, 0), (3, 0)]]
    assert closed_loop.states_visited(rows) == [0, 1, 2, 3]
    assert closed_loop.spans(rows, "mode", 0) == [(0, 2), (4, 7)]
    assert closed_loop.spans(rows, "mode", 6) == [(3, 4)]


class Threshold:
    """A comparator with the plant's law: threshold -step * (trim - 64) - offset."""

    def __init__(self, step=1e-3, offset=0.0):
        self.step, self.offset = step, offset

    def threshold(self, trim):
        return -self.step * (trim - 64) - self.offset


def test_search_ends_at_the_highest_code_that_reads_low():
    comparator = Threshold()
    assert closed_loop.last_low_trim(comparator, 0.0) == 64
    assert closed_loop.last_low_trim(comparator, 2.5e-3) == 61
    assert closed_loop.last_low_trim(comparator, -2.5e-3) == 66
    assert closed_loop.last_low_trim(Threshold(offset=1e-3), 0.0) == 63
    assert closed_loop.last_low_trim(comparator, 1.0) == 0


def test_swap_reference_ends_in_its_window():
    comparator = Threshold()
    assert closed_loop.reference_trim(comparator, 0.0, 64) == 64
    assert closed_loop.reference_trim(comparator, 1.5e-3, 64) == 62
    assert closed_loop.reference_trim(comparator, -1.5e-3, 64) == 65
    assert closed_loop.reference_trim(comparator, 10e-3, 64) == 62
    assert closed_loop.reference_trim(comparator, -10e-3, 64) == 65
    assert closed_loop.reference_trim(Threshold(offset=1e-3), 0.0, 64) == 63
    assert closed_loop.reference_trim(comparator, 1.0, 1) == 0


def test_one_case_fails_the_run_when_it_fails(monkeypatch, tmp_path, capsys):
    fake_runner(monkeypatch, tmp_path, CASES / "rtl_results_fail.xml")
    assert bench.main(["--case", "dither_at_4ghz"]) == 1
    assert "case dither_at_4ghz failed" in capsys.readouterr().out
    fake_runner(monkeypatch, tmp_path, CASES / "rtl_results_pass.xml")
    assert bench.main(["--case", "cold_start"]) == 0


class Line:
    """A band whose delay is fixed plus a share of the period."""

    def __init__(self, delay, period_share=0.0):
        self.delay, self.period_share = delay, period_share

    def delay_at_code(self, band, code, frequency):
        return self.delay + self.period_share / frequency


def test_reach_is_where_the_delay_is_a_quarter_period():
    assert closed_loop.reach(Line(50e-12), 0, 121) == pytest.approx(5.0e9, rel=1e-9)
    # 0.25 / f = 40 ps + 0.1 / f gives 3.75 GHz
    assert closed_loop.reach(Line(40e-12, 0.1), 0, 121) == pytest.approx(3.75e9, rel=1e-9)
    assert closed_loop.reach(Line(100e-12), 0, 121) == pytest.approx(2.5e9, rel=1e-9)


@pytest.mark.parametrize("line", [Line(300e-12), Line(30e-12), Line(float("nan"))])
def test_reach_outside_the_plant_range_fails(line):
    with pytest.raises(closed_loop.BenchError):
        closed_loop.reach(line, 0, 121)


def test_band_zero_reach_of_the_committed_fit():
    from habqdll import model

    params = model.Params.load(ROOT / "habqdll" / "params" / "tt.json")
    fastest = closed_loop.reach(params, 0, model.FAST_GUARD)
    assert params.delay_at_code(0, model.FAST_GUARD, fastest) * fastest == pytest.approx(0.25, rel=1e-9)
    assert fastest * 1.1 < 6e9
