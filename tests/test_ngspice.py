import pytest

from habqdll import ngspice


def test_clean_log_passes():
    ngspice.check("Circuit: x\nNo. of Data Rows : 10\nhabqdll_done\n", "deck", 0)


@pytest.mark.parametrize("line", [
    "Error: unknown subckt: foo",
    "doAnalyses: TRAN:  Timestep too small; time = 1e-09, timestep = 1e-20: trouble with node",
    "ERROR: singular matrix",
    "DC solution failed -",
    "Warning: source stepping failed",
    "Error: Transient op failed, timestep too small",
    "tran simulation(s) aborted",
    "Error on line 12 :",
])
def test_error_lines_fail(line):
    with pytest.raises(ngspice.SimulationError):
        ngspice.check(f"Circuit: x\n{line}\nhabqdll_done\n", "deck", 0)


def test_missing_end_marker_and_exit_code_fail():
    with pytest.raises(ngspice.SimulationError):
        ngspice.check("Circuit: x\n", "deck", 0)
    with pytest.raises(ngspice.SimulationError):
        ngspice.check("habqdll_done\n", "deck", 1)


def test_recovered_gmin_warning_passes():
    ngspice.check("Warning: singular matrix:  check node x.n1\nhabqdll_done\n", "deck", 0)


def test_node_named_error_in_a_listing_passes():
    ngspice.check("Node  Voltage\nlogic_error   0.000\nhabqdll_done\n", "deck", 0)


def test_logic_that_did_not_load_fails_the_run():
    # ngspice carries on without the co-simulator when its compiled logic cannot be opened
    for line in ("/tmp/run/rtl/logic.vvp: Unable to open input file.",
                 "Instance: alogic_core   Message: Warning: mismatched XSPICE/co-simulator input counts: 18/0."):
        with pytest.raises(ngspice.SimulationError):
            ngspice.check(f"{line}\nhabqdll_done\n", "loop", 0)


# a script beside the bench's simulations

def beside(tmp_path, code, minutes=1):
    return ngspice.Beside(code, [tmp_path / "out", 7], tmp_path / "log", tmp_path / "out", minutes)


def test_beside_returns_what_its_reader_makes_of_the_output(tmp_path, capsys):
    script = "import sys\nprint('figure', sys.argv[2])\nopen(sys.argv[1], 'w').write('1.5')\n"
    assert beside(tmp_path, script).result(lambda path: float(path.read_text())) == 1.5
    assert "figure 7" in capsys.readouterr().err


def test_beside_clears_an_old_output(tmp_path):
    (tmp_path / "out").write_text("1.5")
    with pytest.raises(ngspice.SimulationError, match="no result"):
        beside(tmp_path, "pass\n").result(lambda path: float(path.read_text()))


@pytest.mark.parametrize("script, reason", [
    ("print('half')\nraise SystemExit(5)\n", "exited with 5: half"),
    ("import sys\nopen(sys.argv[1], 'w').write('garbled')\n", "no result"),
    ("pass\n", "no result")])
def test_a_script_beside_that_fails_or_leaves_no_result_raises(tmp_path, script, reason):
    with pytest.raises(ngspice.SimulationError, match=reason):
        beside(tmp_path, script).result(lambda path: float(path.read_text()))


def test_a_script_beside_that_does_not_end_is_stopped_and_fails(tmp_path):
    late = beside(tmp_path, "import time\ntime.sleep(30)\n", minutes=0.02)
    with pytest.raises(ngspice.SimulationError, match="within"):
        late.result(lambda path: path.read_text())
    assert late.process.poll() is not None


def _clear_corner_env(monkeypatch):
    for key in ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_HEADER", "SIGNOFF_NETLIST",
                "SIGNOFF_DIR", "HABQDLL_TEMP", "HABQDLL_VDD", "HABQDLL_RFAC", "HABQDLL_CFAC",
                "HABQDLL_CWIRE"):
        monkeypatch.delenv(key, raising=False)


def test_crossing_overrides_reach_the_header_and_the_run_folder(monkeypatch, tmp_path):
    _clear_corner_env(monkeypatch)
    monkeypatch.setenv("HABQDLL_CORNER", "ff")
    monkeypatch.setenv("HABQDLL_TEMP", "105")
    monkeypatch.setenv("HABQDLL_VDD", "0.665")
    monkeypatch.setenv("HABQDLL_RFAC", "1.2")
    monkeypatch.setenv("HABQDLL_CWIRE", "3e-16")
    point = ngspice.corner()
    assert (point["vdd"], point["temp"], point["rfac"], point["cfac"], point["cwire"]) == (0.665, 105, 1.2, 0.8, 3e-16)
    text = "\n".join(ngspice.header(tmp_path))
    assert "7nm_FF.pm" in text and ".temp 105" in text
    assert ".param vdd=0.665" in text and ".param rfac=1.2" in text and ".param cfac=0.8" in text
    assert ".param cwire=3e-16" in text
    assert ngspice.overridden() == ["vdd", "rfac", "cwire"]


def test_corner_without_overrides_keeps_its_own_values(monkeypatch, tmp_path):
    _clear_corner_env(monkeypatch)
    monkeypatch.setenv("HABQDLL_CORNER", "ss")
    point = ngspice.corner()
    assert (point["vdd"], point["rfac"], point["cwire"]) == (0.665, 1.2, 1.5e-16)
    assert ngspice.overridden() == []
    assert ".param cwire=1.5e-16" in "\n".join(ngspice.header(tmp_path))


@pytest.mark.parametrize("text", ["", "abc", "-3e-16", "0"])
def test_a_garbled_override_fails(monkeypatch, text):
    _clear_corner_env(monkeypatch)
    monkeypatch.setenv("HABQDLL_CWIRE", text)
    if text == "":
        assert ngspice.corner()["cwire"] == 1.5e-16
    else:
        with pytest.raises(ngspice.SimulationError):
            ngspice.corner()


def test_an_override_under_signoffs_header_fails(monkeypatch, tmp_path):
    _clear_corner_env(monkeypatch)
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.sp"))
    monkeypatch.setenv("HABQDLL_CWIRE", "3e-16")
    with pytest.raises(ngspice.SimulationError):
        ngspice.header(tmp_path)
