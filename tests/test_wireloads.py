import importlib.util
import json
import os
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
_spec = importlib.util.spec_from_file_location("wireloads", ROOT / "scripts" / "wireloads.py")
wireloads = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(wireloads)

STATIC = dict(name="static_error", figure="loop.static_error_ps", max=2, unit="ps")
OVERLAP = dict(name="band_overlap", figure="band.overlap_pct", min=10, unit="%", at={"temp": [-40, 105]})
POWER = dict(name="power", figure="loop.power_mw", max=6, unit="mW", corners=["tt"])
CORNERS = [dict(name=name, params=dict(cwire=1.5e-16)) for name in ("tt", "ss", "ff")]


def nominal():
    return wireloads.load_nominal(CASES / "wireloads_report.json", CASES / "wireloads_values.csv")


def logs(tmp_path, runs):
    for key, (log, code) in runs.items():
        shutil.copy(CASES / log, tmp_path / f"{key}.log")
        (tmp_path / f"{key}.rc").write_text(f"{code}\n")
    return tmp_path


def items(rows):
    return wireloads.table_rows(dict(corner=CORNERS, spec=rows,
                                     bench=[dict(name="loop", cell=["rx"]), dict(name="band", cell=["rx"])]))


# parsing

def test_figures_of_a_bench_log():
    text = (CASES / "wireloads_loop.log").read_text()
    figures = wireloads.parse_figures("model: band 0 code 6 at 3.2 GHz: VREG 0.4398 V\n" + text)
    assert figures["static_error_ps"] == 1.9
    assert figures["locked"] == 1
    assert figures["cpu_total_s"] == 2100.4
    assert "model" not in figures


@pytest.mark.parametrize("line", ["locked = yes", "static_error_ps = 1.2.5", "rj_ps = nan", "power_mw = "])
def test_garbled_figure_raises(line):
    with pytest.raises(wireloads.WireloadError):
        wireloads.parse_figures(f"cpu_total_s = 1.0\n{line}\n")


def test_figure_printed_twice_with_two_values_raises():
    with pytest.raises(wireloads.WireloadError):
        wireloads.parse_figures("static_error_ps = 1.9\nstatic_error_ps = 1.7\n")


def test_run_that_crashed_or_garbled_or_never_ran_is_a_failure(tmp_path):
    folder = logs(tmp_path, {"loop_tt": ("wireloads_loop.log", 1), "loop_ss": ("wireloads_garbled.log", 0),
                             "loop_ff": ("wireloads_loop.log", 0)})
    figures, failure = wireloads.read_run(folder, "loop_tt")
    assert figures["static_error_ps"] == 1.9 and failure == "bench exited with 1"
    assert wireloads.read_run(folder, "loop_ss") == ({}, "line 2 is garbled: 'locked = yes'")
    assert wireloads.read_run(folder, "loop_ff")[1] is None
    assert wireloads.read_run(folder, "band_tt_t-40") == ({}, "did not run")


# margins

def test_margin_of_a_max_and_a_min_row():
    assert wireloads.margin(STATIC, 1.5) == pytest.approx(0.5)
    assert wireloads.margin(STATIC, 2.5) == pytest.approx(-0.5)
    assert wireloads.margin(OVERLAP, 35.0) == pytest.approx(25.0)
    assert wireloads.margin(OVERLAP, 5.0) == pytest.approx(-5.0)
    assert wireloads.margin(dict(name="untrimmed", figure="loop.x", stretch=True), 11.7) is None


def test_places_of_rows():
    assert [item["where"] for item in items([POWER])] == ["tt"]
    assert [item["run"] for item in items([OVERLAP])] == ["band_tt_t-40", "band_tt_t105", "band_ss_t-40",
                                                        "band_ss_t105", "band_ff_t-40", "band_ff_t105"]


def test_plan_of_the_project_runs_loop_first_and_band_at_both_temperatures():
    runs = wireloads.plan(wireloads.load_config())
    keys = [run["key"] for run in runs]
    assert keys[:3] == ["loop_ff", "loop_ss", "loop_tt"]
    assert {"band_ss_t-40", "band_ss_t105", "duty_mismatch_tt", "rx_ss"} <= set(keys)
    assert not any(run["bench"] in ("rtl", "reset") for run in runs)
    env = wireloads.environment(runs[0], wireloads.load_config()["corner"])
    assert float(env["HABQDLL_CWIRE"]) == pytest.approx(3e-16)


# nominal report

def test_nominal_at_each_place_and_worst_place():
    figures, worst_at = nominal()
    assert worst_at == {"static_error": "ff", "band_overlap": "ss temp=105", "power": "tt"}
    assert wireloads.nominal_at(figures, worst_at, STATIC, "ss") == 1.5
    assert wireloads.nominal_at(figures, worst_at, OVERLAP, "tt temp=105") == 60.0
    assert wireloads.nominal_at(figures, worst_at, POWER, "tt") == 3.446


@pytest.mark.parametrize("row, value", [(STATIC, 1.248), (OVERLAP, 80.777)])
def test_report_worst_on_the_wrong_side_of_the_values_fails(tmp_path, row, value):
    data = json.loads((CASES / "wireloads_report.json").read_text())
    data["figures"][f"spec.{row['name']}"] = value
    report = tmp_path / "report.json"
    report.write_text(json.dumps(data))
    figures, worst_at = wireloads.load_nominal(report, CASES / "wireloads_values.csv")
    where = "tt" if row is STATIC else "ss temp=-40"
    with pytest.raises(wireloads.WireloadError):
        wireloads.nominal_at(figures, worst_at, row, where)


def test_report_without_figures_raises(tmp_path):
    report = tmp_path / "report.json"
    report.write_text(json.dumps({"checks": {}}))
    with pytest.raises(wireloads.WireloadError):
        wireloads.load_nominal(report)


def test_values_without_columns_raise(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text("name,value\nstatic_error,1.2\n")
    with pytest.raises(wireloads.WireloadError):
        wireloads.load_nominal(CASES / "wireloads_report.json", values)


# table

def test_table_of_doubled_against_nominal():
    figures, worst_at = nominal()
    runs = {"loop_tt": ({"static_error_ps": 1.9, "power_mw": 3.5}, None),
            "loop_ss": ({"static_error_ps": 2.2, "power_mw": 3.5}, None),
            "loop_ff": ({"static_error_ps": 1.6}, None)}
    lines = wireloads.compare(items([STATIC, POWER]), runs, figures, worst_at)
    by_place = {(line["row"], line["where"]): line for line in lines}
    tt = by_place["static_error", "tt"]
    assert tt["doubled_margin"] == pytest.approx(0.1) and tt["nominal_margin"] == pytest.approx(0.752)
    assert not tt["failed"] and tt["note"] == ""
    assert by_place["static_error", "ss"]["note"] == "fails with doubled loads only"
    assert by_place["power", "tt"]["doubled_margin"] == pytest.approx(2.5)
    text = wireloads.render(lines, "doubled run X", "nominal run Y")
    assert "Doubled: doubled run X." in text and "Nominal: nominal run Y." in text
    assert any(line.split()[:5] == ["static_error", "ss", "at", "most", "2"] for line in text.splitlines())


def test_figure_missing_from_the_output_is_marked_failed():
    figures, worst_at = nominal()
    runs = {"loop_tt": ({"static_error_ps": 1.9}, None)}
    line = wireloads.compare(items([POWER]), runs, figures, worst_at)[0]
    assert line["failed"] and line["doubled"] is None
    assert "power_mw not printed" in line["note"]


def test_crashed_bench_is_marked_failed():
    figures, worst_at = nominal()
    runs = {"loop_tt": ({"power_mw": 3.5}, "bench exited with 1")}
    line = wireloads.compare(items([POWER]), runs, figures, worst_at)[0]
    assert line["failed"] and "bench exited with 1" in line["note"]


def test_report_missing_a_figure_is_marked_failed():
    figures, worst_at = nominal()
    del figures["power"]
    runs = {"loop_tt": ({"power_mw": 3.5}, None)}
    line = wireloads.compare(items([POWER]), runs, figures, worst_at)[0]
    assert line["failed"] and line["nominal"] is None
    assert "not in the nominal report" in line["note"]


def test_table_only_run_exits_nonzero_when_a_run_is_missing(tmp_path):
    code = wireloads.main(["--table-only", "--out", str(tmp_path), "--nominal", str(CASES / "wireloads_report.json"),
                           "--nominal-values", str(CASES / "wireloads_values.csv")])
    assert code == 1
    text = (tmp_path / "table.rst").read_text()
    assert "did not run" in text and "band_overlap" in text


# scheduling

def test_simulations_below_a_bench():
    table = {10: (1, "S", "python3", 5), 11: (10, "R", "ngspice", 9), 12: (10, "S", "python3", 7),
             13: (12, "T", "ngspice", 8), 14: (12, "Z", "ngspice", 6), 20: (1, "R", "ngspice", 4)}
    assert sorted(wireloads.simulations(10, table)) == [(8, 13), (9, 11)]
    assert wireloads.simulations(20, table) == []


def test_adopted_run_exit_status_and_a_run_gone():
    import subprocess
    import sys
    import time
    assert wireloads.Adopted(os.getpid()).poll() is None
    child = subprocess.Popen([sys.executable, "-c", "import sys; sys.exit(3)"])
    code = None
    for _ in range(500):
        code = wireloads.Adopted(child.pid).poll()
        if code is not None:
            break
        time.sleep(0.01)
    assert code == 3
    child.wait()
    with pytest.raises(wireloads.WireloadError):
        wireloads.Adopted(child.pid).poll()
