import os
import re
import subprocess
import sys
from pathlib import Path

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


def test_a_stopped_script_beside_takes_its_runs_with_it(tmp_path):
    import time
    script = ("import subprocess, sys\nrun = subprocess.Popen(['sleep', '30'])\n"
              "open(sys.argv[1], 'w').write(str(run.pid))\nrun.wait()\n")
    stand = beside(tmp_path, script)
    for _ in range(100):
        if (tmp_path / "out").exists() and (tmp_path / "out").read_text():
            break
        time.sleep(0.05)
    run = int((tmp_path / "out").read_text())
    stand.stop()
    assert stand.process.poll() is not None
    for _ in range(100):
        try:
            state = Path(f"/proc/{run}/stat").read_text().rsplit(")", 1)[1].split()[0]
        except OSError:
            break
        if state == "Z":
            break
        time.sleep(0.05)
    else:
        raise AssertionError(f"the script's run {run} is still alive")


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


# decks under benches/ and their parameter files

DECK = """divider with a parameter file
* parameters: ohms tstop
.include params.inc
V1 IN 0 PULSE(0 {vdd} 10p 10p 10p 1n 2n)
R1 IN OUT {ohms}
R2 OUT 0 1k
.tran 10p {tstop}
.control
run
meas tran vout max v(OUT)
echo habqdll_done
.endc
.end
"""


@pytest.fixture
def deck_folder(monkeypatch, tmp_path):
    _clear_corner_env(monkeypatch)
    monkeypatch.setenv("HABQDLL_CORNER", "tt")
    benches = tmp_path / "benches"
    benches.mkdir()
    (benches / "divider.sp").write_text(DECK)
    monkeypatch.setattr(ngspice, "BENCHES", benches)
    run = tmp_path / "run"
    run.mkdir()
    return run


def test_params_hold_the_corner_header_and_every_value(deck_folder):
    path = ngspice.write_params(deck_folder, "divider", {"tstop": 2e-9, "ohms": 3000})
    lines = path.read_text().splitlines()
    assert lines[0].startswith("*")
    assert lines[-2:] == [".param ohms=3000", ".param tstop=2e-09"]
    assert "7nm_TT.pm" in lines[2] and ".param vdd=0.7" in lines


def test_a_value_reads_back_exactly():
    for value in (1 / 3.2e9, 0.4523, 41 / 3.2e9, -4e-11):
        assert float(ngspice.number(value)) == value
    assert ngspice.number(16) == "16"


@pytest.mark.parametrize("values", [
    {"tstop": 2e-9},
    {"tstop": 2e-9, "ohms": 3000, "extra": 1.0},
    {"tstop": 2e-9, "ohms": float("nan")},
    {"tstop": 2e-9, "ohms": "3k"},
    {"tstop": 2e-9, "ohms": True}])
def test_a_missing_extra_or_garbled_value_fails(deck_folder, values):
    with pytest.raises(ngspice.SimulationError):
        ngspice.write_params(deck_folder, "divider", values)
    assert not (deck_folder / "params.inc").exists()


def test_a_missing_deck_fails(deck_folder):
    with pytest.raises(ngspice.SimulationError, match="no deck"):
        ngspice.run_deck("nodeck", deck_folder, {})


def test_a_fragment_must_stay_in_the_run_folder(deck_folder):
    with pytest.raises(ngspice.SimulationError):
        ngspice.write_params(deck_folder, "divider", {"tstop": 2e-9, "ohms": 1000}, {"../seed.inc": "* x"})


def test_a_deck_runs_from_its_own_folder_with_the_params_of_the_run_folder(deck_folder):
    ngspice.write_spiceinit(deck_folder)
    measures, _ = ngspice.run_deck("divider", deck_folder, {"ohms": 3000, "tstop": 2e-9})
    assert measures["vout"] == pytest.approx(0.7 * 1000 / 4000, rel=1e-3)
    assert not (deck_folder / "divider.sp").exists()
    assert "habqdll_done" in (deck_folder / "divider.log").read_text()
    measures, _ = ngspice.run_deck("divider", deck_folder, {"ohms": 1000, "tstop": 2e-9}, "again")
    assert measures["vout"] == pytest.approx(0.35, rel=1e-3)


def test_a_deck_whose_params_are_missing_fails(deck_folder):
    ngspice.write_spiceinit(deck_folder)
    with pytest.raises(ngspice.SimulationError):
        ngspice.execute(ngspice.deck_path("divider"), deck_folder, "divider", 1)


ROOT = Path(__file__).resolve().parent.parent


@pytest.mark.parametrize("path", sorted((ROOT / "benches").glob("*.sp")), ids=lambda path: path.name)
def test_every_bench_deck_has_a_title_its_parameters_and_an_end_marker(path):
    lines = path.read_text().splitlines()
    assert lines[0].strip() and lines[0][0] not in ".*+"
    assert any(line.startswith("* By hand: python3 benches/") for line in lines[1:4])
    assert ".include params.inc" in lines
    assert any(line.startswith("* parameters:") for line in lines)
    assert "echo habqdll_done" in lines and lines[-1] == ".end"


def test_params_option_writes_the_first_deck_and_stops(tmp_path):
    env = {key: value for key, value in os.environ.items() if not key.startswith(("SIGNOFF_", "HABQDLL_"))}
    env["HABQDLL_CORNER"] = "ss"
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "obuf.py"), "--params", str(tmp_path / "hand")],
                            capture_output=True, text=True, env=env, timeout=60)
    assert result.returncode == 0, result.stderr
    assert f"cd {tmp_path / 'hand'} && ngspice {ROOT / 'benches' / 'obuf.sp'}" in result.stdout
    text = (tmp_path / "hand" / "params.inc").read_text()
    assert "7nm_SS.pm" in text and ".param vreg=0.4" in text and ".param freq=3200000000.0" in text
    assert "osdi" in (tmp_path / "hand" / ".spiceinit").read_text()
    assert not (tmp_path / "hand" / "wave.txt").exists()


def test_bench_arguments_drop_the_hand_options():
    assert ngspice.bench_arguments(["--params", "dir", "--band-steps", "--deck", "ldo_step"]) == ["--band-steps"]
    assert ngspice.bench_arguments([]) == []
    with pytest.raises(ngspice.SimulationError):
        ngspice.bench_arguments(["--band-steps", "--params"])


HEADER_PARAMETERS = {"vdd", "rfac", "cfac", "cwire"}


def deck_names(text):
    """Names that a deck's brace expressions read, and the names the deck and its header define."""
    body = "\n".join(line for line in text.splitlines() if not line.startswith("*"))
    read = set()
    for expression in re.findall(r"\{([^{}]*)\}", body):
        expression = re.sub(r"(?<![\w.])[0-9.]+(?:[eE][-+]?\d+)?[A-Za-z]*", " ", expression)
        read |= {word.lower() for word in re.findall(r"[A-Za-z_]\w*(?!\w*\s*\()", expression)}
    listed = " ".join(ngspice.PARAMETERS.findall(text))
    defined = set(HEADER_PARAMETERS) | {name.lower() for name in listed.split()}
    for line in body.splitlines():
        words = line.split()
        if words and words[0].lower() in (".param", ".csparam", ".subckt", "+"):
            defined |= {word.split("=")[0].lower() for word in words[1:] if "=" in word}
        elif words and words[0].lower() == ".func":
            defined |= {word.lower() for word in re.findall(r"[A-Za-z_]\w*", line.split("{")[0])[1:]}
    return read, defined


@pytest.mark.parametrize("path", sorted((ROOT / "benches").glob("*.sp")), ids=lambda path: path.name)
def test_every_name_a_bench_deck_reads_is_a_parameter_or_its_own(path):
    read, defined = deck_names(path.read_text())
    assert read <= defined, f"{path.name} reads {sorted(read - defined)} without a definition"


def test_the_name_check_finds_an_unlisted_name():
    read, defined = deck_names(DECK.replace("{ohms}", "{ohms*scale}"))
    assert read - defined == {"scale"}
    read, defined = deck_names(DECK)
    assert read <= defined


def test_a_deck_takes_the_run_folders_spiceinit_whatever_signoff_sets(deck_folder, monkeypatch, tmp_path):
    other = tmp_path / "other"
    other.mkdir()
    (other / ".spiceinit").write_text("set ngbehavior=ps\n")
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(other))
    ngspice.write_spiceinit(deck_folder)
    ngspice.run_deck("divider", deck_folder, {"ohms": 3000, "tstop": 2e-9})
    assert "Compatibility modes selected: hs a" in (deck_folder / "divider.log").read_text()
    assert not (ngspice.ROOT / "benches" / ".spiceinit").exists()


@pytest.mark.parametrize("text, expected", [
    ("cs: ngspice exit 1\nWarning: source stepping failed\nError: Transient op failed, timestep too small", True),
    ("window2: ngspice exit 1\nError: The operating point could not be simulated successfully.", True),
    ("cs: ngspice exit 1\ndoAnalyses: TRAN:  Timestep too small; time = 1.04711e-08", False),
    ("cs: analysis did not reach its end marker (echo habqdll_done)", False),
])
def test_operating_point_failure_is_told_from_a_transient_stop(text, expected):
    assert ngspice.operating_point_failed(ngspice.SimulationError(text)) is expected
