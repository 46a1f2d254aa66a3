import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import loop  # noqa: E402
from habqdll import measure, ngspice  # noqa: E402


def small_deck(control):
    return "\n".join(["stop test", "v1 a 0 pulse(0 1 1n 10p 10p 1n 10n)", "r1 a b 1k", "c1 b 0 1p",
                      ".control", *control, "wrdata w.txt v(b)", "echo habqdll_done", ".endc", ".end"])


@pytest.fixture
def folder(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    return tmp_path


def test_start_code_above_lock_or_below_at_the_top():
    assert loop.start_code(40.4) == 40 + loop.START_CODES
    assert loop.start_code(120) == 120 - loop.START_CODES
    assert loop.start_code(127 - loop.START_CODES) == 127
    assert loop.start_code(40, offset=20) == 60
    with pytest.raises(measure.MeasureError):
        loop.start_code(64, offset=70)


def test_run_stops_at_its_condition(folder):
    stopped, cpu = loop.run_to_lock(small_deck(["stop when v(b) > 0.5", "tran 10p 20n"]), folder)
    assert stopped and cpu >= 0
    last = (folder / "w.txt").read_text().split()[-2]
    assert 1.5e-9 < float(last) < 2.0e-9


def test_run_without_stop_reaches_its_end(folder):
    stopped, _ = loop.run_to_lock(small_deck(["tran 10p 5n"]), folder)
    assert not stopped


def test_stopped_run_with_another_error_fails(folder):
    deck = small_deck(["stop when v(b) > 0.5", "tran 10p 20n", "echo doAnalyses: timestep too small"])
    with pytest.raises(ngspice.SimulationError):
        loop.run_to_lock(deck, folder)
    deck = small_deck(["stop when v(b) > 0.5", "tran 10p 20n"]).replace("echo habqdll_done", "")
    with pytest.raises(ngspice.SimulationError):
        loop.run_to_lock(deck, folder)


def test_stop_trigger_follows_the_logic_lock():
    lines = loop.stop_lines()
    assert any(line.startswith("Astop logic_lock ") for line in lines)
    assert any("rise_delay=2e-09" in line for line in lines)
    deck = loop.loop_deck(Path(__file__), [".ic v(x)=0"], 100e-9, 0.7)
    assert "stop when v(LOCK_LATE) > 0.35" in deck
    assert deck.index("stop when") < deck.index("tran ")


def test_ports_match_the_top_level():
    text = (ROOT / "spice" / "habqdll.sp").read_text()
    header = text[:text.index("\n\n")].replace("\n+", " ").split()
    assert header[0] == ".subckt" and header[1] == "habqdll"
    renamed = {"0": "VSS", "SUPPLY": "VDD"}
    assert header[2:] == [renamed.get(port, port) for port in loop.PORTS]
