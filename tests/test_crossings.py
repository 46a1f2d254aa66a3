import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("crossings", ROOT / "scripts" / "crossings.py")
crossings = importlib.util.module_from_spec(spec)
spec.loader.exec_module(crossings)


@pytest.fixture
def limits():
    return crossings.load_limits([CASES / "crossings_limits.toml"])


def rows_of(limits, bench="band", returncode=0, stdout=None, stderr=""):
    if stdout is None:
        stdout = (CASES / "crossings_band.out").read_text()
    return crossings.bench_rows("ss_cold", bench, ["rx", "ldo"], returncode, stdout, stderr, limits)


def by_figure(rows):
    return {row["figure"]: row for row in rows}


def test_parse_figures():
    figures = crossings.parse_figures((CASES / "crossings_band.out").read_text())
    assert figures == {"unworking_points": 0.0, "fast_margin_ps": -1.25, "slow_margin_ps": 20.5,
                       "band_cpu_s": 230.1, "cpu_total_s": 231.0}


@pytest.mark.parametrize("text", [(CASES / "crossings_garbled.out").read_text(), "inl_ps = nan\n",
                                  "inl_ps = 1.0\ninl_ps = 2.0\n", "inl_ps = 1..0\n", "band: a point failed\n"])
def test_garbled_output_is_refused(text):
    with pytest.raises(crossings.TableError):
        crossings.parse_figures(text)


def test_min_row_margin_both_signs(limits):
    row = limits["band.fast_margin_ps"][0]
    assert crossings.margin(row, 3.0) == pytest.approx(3.0)
    assert crossings.margin(row, -1.25) == pytest.approx(-1.25)


def test_max_row_margin_both_signs(limits):
    row = limits["psrr.ripple_mv"][0]
    assert crossings.margin(row, 0.25) == pytest.approx(0.75)
    assert crossings.margin(row, 4.0) == pytest.approx(-3.0)


def test_row_with_both_limits_takes_the_nearer_one():
    row = dict(name="window", min=1.0, max=5.0)
    assert crossings.margin(row, 4.5) == pytest.approx(0.5)
    assert crossings.margin(row, 1.5) == pytest.approx(0.5)
    assert crossings.margin(row, 0.0) == pytest.approx(-1.0)


def test_row_without_limit_is_refused():
    with pytest.raises(crossings.TableError):
        crossings.margin(dict(name="printed"), 1.0)


def test_garbled_or_missing_limits_file_fails(tmp_path):
    garbled = tmp_path / "limits.toml"
    garbled.write_text('[[spec]]\nname = "inl"\nfigure = "pi.inl_ps"\nmax = "2.5 ps"\n')
    with pytest.raises(crossings.TableError):
        crossings.load_limits([garbled])
    unnamed = tmp_path / "unnamed.toml"
    unnamed.write_text('[[spec]]\nfigure = "pi.inl_ps"\nmax = 2.5\n')
    with pytest.raises(crossings.TableError):
        crossings.load_limits([unnamed])
    with pytest.raises(FileNotFoundError):
        crossings.load_limits([tmp_path / "absent.toml"])


def test_limits_keep_restrictions_and_skip_printed_rows(limits):
    assert "pi.untrimmed_ps" not in limits
    assert [row["name"] for row in limits["pi.inl_ps"]] == ["inl", "inl_stretch"]
    assert crossings.restriction(limits["psrr.ripple_mv"][0]) == "sign-off at tt, ss only"
    assert crossings.restriction(limits["band.fast_margin_ps"][0]) == "sign-off at temp -40, 105"


def test_bench_rows_met_missed_and_unlimited(limits):
    rows = by_figure(rows_of(limits))
    assert rows["fast_margin_ps"]["result"] == "missed"
    assert rows["fast_margin_ps"]["margin"] == pytest.approx(-1.25)
    assert rows["fast_margin_ps"]["limit"] == ">= 0"
    assert rows["slow_margin_ps"]["result"] == "no limit"
    assert "band_cpu_s" not in rows and "cpu_total_s" not in rows
    assert crossings.failing(list(rows.values())) == [rows["fast_margin_ps"]]


def test_stretch_miss_does_not_fail(limits):
    rows = rows_of(limits, bench="pi", stdout="inl_ps = 2.0\n")
    results = {row["note"].split(",")[0]: row["result"] for row in rows}
    assert results == {"inl": "met", "inl_stretch": "missed (stretch)"}
    assert crossings.failing(rows) == []


def test_crash_is_a_failure_with_its_first_error_line(limits):
    stderr = "band 0 code 0: VREG 0.44 V\nband: deck: timestep too small\nmore detail\n"
    rows = rows_of(limits, returncode=1, stdout="cpu_total_s = 12.0\n", stderr=stderr)
    assert len(rows) == 1
    assert rows[0]["result"] == "failed to run"
    assert rows[0]["note"] == "band: deck: timestep too small"


def test_error_names_the_simulator_error_beside_it():
    stderr = "coldstart bench failed: coldstart: ngspice exit 1\nWarning: source stepping failed\n" \
             "Error: Transient op failed, timestep too small\nError: no such vector v(ckin_p)\n"
    assert crossings.first_error(stderr, 1) == \
        "coldstart bench failed: coldstart: ngspice exit 1 (Error: Transient op failed, timestep too small)"


def test_simulator_warnings_are_not_the_error():
    stderr = "comparator: nominal stopped with a time step too small, again at 3.1e-12 s\n" \
             "duty: nominal: ngspice exit 1\nWarning: Dynamic gmin stepping failed\n" \
             "Error: Transient op failed, timestep too small\n"
    assert crossings.first_error(stderr, 1) == \
        "duty: nominal: ngspice exit 1 (Error: Transient op failed, timestep too small)"


def test_error_without_a_keyword_gives_the_last_line():
    assert crossings.first_error("band 0 code 0: VREG 0.44 V\nno tap crossed VREG / 2\n", 1) == \
        "no tap crossed VREG / 2"


def test_traceback_gives_its_last_line(limits):
    stderr = "Traceback (most recent call last):\n  File \"x\", line 1\nKeyError: 'vreg'\n"
    rows = rows_of(limits, returncode=1, stdout="", stderr=stderr)
    assert rows[0]["note"] == "KeyError: 'vreg'"


def test_silent_crash_names_its_exit_status(limits):
    rows = rows_of(limits, returncode=-9, stdout="", stderr="")
    assert rows[0]["result"] == "failed to run"
    assert "exit status -9" in rows[0]["note"]


def test_garbled_output_is_a_failure(limits):
    rows = rows_of(limits, stdout=(CASES / "crossings_garbled.out").read_text())
    assert [row["result"] for row in rows] == ["failed to run"]
    assert "not a figure" in rows[0]["note"]


def test_missing_limited_figure_is_a_failure(limits):
    rows = rows_of(limits, stdout="unworking_points = 0\n")
    missing = by_figure(rows)["fast_margin_ps"]
    assert missing["result"] == "failed to run"
    assert "not printed" in missing["note"]


def test_exit_status_with_figures_adds_a_failure(limits):
    rows = rows_of(limits, returncode=1, stdout="fast_margin_ps = 2.0\n", stderr="band failed: bad point\n")
    rows = {(row["figure"], row["result"]) for row in rows}
    assert ("fast_margin_ps", "met") in rows
    assert ("-", "failed to run") in rows


@pytest.mark.parametrize("values", [(-1.25, 0.5), (0.5, -1.25)])
def test_worst_in_either_order(limits, values):
    rows = []
    for crossing, value in zip(("ss_cold", "ff_rc_high"), values):
        rows += crossings.bench_rows(crossing, "band", [], 0, f"fast_margin_ps = {value}\n", "", limits)
    least = crossings.worst(rows)
    assert len(least) == 1
    assert least[0]["margin"] == pytest.approx(-1.25)
    assert least[0]["crossing"] == ("ss_cold", "ff_rc_high")[values.index(-1.25)]


def test_cpu_sum_takes_each_total_once():
    outputs = [(CASES / "crossings_band.out").read_text(), "obuf_cpu_s = 3.3\ncpu_total_s = 3.9\n", ""]
    assert crossings.cpu_sum(outputs) == pytest.approx(234.9)


def test_table_lists_every_row(limits):
    rows = rows_of(limits)
    lines = crossings.table(rows).splitlines()
    assert len(lines) == len(rows) + 4
    assert lines[0] == lines[2] == lines[-1] and set(lines[0]) == {"=", " "}
    assert lines[1].split()[:3] == ["Block", "Bench", "Crossing"]
    row = next(line for line in lines if "fast_margin_ps" in line).split()
    assert "-1.25" in row and "missed" in row


def test_crossing_environment():
    env = crossings.environment(crossings.CROSSINGS["ff_hot_low_vdd"])
    assert (env["HABQDLL_CORNER"], env["HABQDLL_TEMP"], env["HABQDLL_VDD"]) == ("ff", "105", "0.665")
    assert (env["HABQDLL_RFAC"], env["HABQDLL_CFAC"]) == ("0.8", "0.8")
    assert "SIGNOFF_HEADER" not in env


def test_main_writes_the_table_and_fails_on_a_crash(monkeypatch, tmp_path):
    outputs = {"obuf": (0, "obuf_ok = 1\n", ""), "band": (1, "", "band: deck: timestep too small\n")}
    monkeypatch.setattr(crossings, "OUTPUT", tmp_path)
    monkeypatch.setattr(crossings, "run_bench", lambda crossing, bench, logs: outputs[bench])
    code = crossings.main(["--jobs", "2", "--bench", "obuf", "--bench", "band", "--crossing", "ss_cold"])
    assert code == 1
    text = (tmp_path / "table.rst").read_text()
    assert "obuf_ok" in text and "failed to run" in text and "timestep too small" in text
    assert "CPU of the bench runs: 0 s" in text


def test_project_configuration_has_the_locked_rows():
    limits = crossings.configuration_limits()
    assert limits["band.fast_margin_ps"][0]["min"] == 0
    assert limits["coldstart.coldstart_ok"][0]["min"] == 1
