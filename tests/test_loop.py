import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import loop  # noqa: E402
from habqdll import measure, ngspice  # noqa: E402


def small_deck(control):
    return "\n".join(["stop test", "v1 a 0 pulse(0 1 1n 10p 10p 1n 10n)", "r1 a lock_late 1k", "c1 lock_late 0 1p",
                      ".control", *control, "wrdata w.txt v(lock_late)", "echo habqdll_done", ".endc", ".end"])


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
    stopped, tlock, cpu = loop.run_to_lock(small_deck(["stop when v(lock_late) > 0.5", "tran 10p 20n"]), folder)
    assert stopped and cpu >= 0 and tlock is None
    last = (folder / "w.txt").read_text().split()[-2]
    assert 1.5e-9 < float(last) < 2.0e-9


def test_run_without_stop_reaches_its_end(folder):
    stopped, tlock, _ = loop.run_to_lock(small_deck(["tran 10p 5n"]), folder)
    assert not stopped and tlock is None


def test_other_stop_condition_is_no_lock(folder):
    stopped, _, _ = loop.run_to_lock(small_deck(["stop when time > 3n", "tran 10p 20n"]), folder)
    assert not stopped


def test_ripple_run_resumes_after_the_lock_stop(folder):
    deck = small_deck(["stop when v(lock_late) > 0.5", "tran 10p 80n", *loop.ripple_lines()])
    deck = deck.replace("c1 lock_late 0 1p", "c1 lock_late 0 1p\nvripple rip 0 sin(0 0 100e6 0)\nr2 rip 0 1k")
    stopped, tlock, _ = loop.run_to_lock(deck, folder)
    assert stopped and 1.5e-9 < tlock < 2.0e-9
    last = float((folder / "w.txt").read_text().split()[-2])
    length = loop.RIPPLE_SETTLE + loop.RIPPLE_PERIODS / loop.RIPPLE_HZ
    assert tlock + length < last < tlock + length + 2e-9


def test_stopped_run_with_another_error_fails(folder):
    deck = small_deck(["stop when v(lock_late) > 0.5", "tran 10p 20n", "echo doAnalyses: timestep too small"])
    with pytest.raises(ngspice.SimulationError):
        loop.run_to_lock(deck, folder)
    deck = small_deck(["stop when v(lock_late) > 0.5", "tran 10p 20n"]).replace("echo habqdll_done", "")
    with pytest.raises(ngspice.SimulationError):
        loop.run_to_lock(deck, folder)


def test_stop_trigger_follows_the_logic_lock():
    lines = loop.stop_lines()
    assert any(line.startswith("Astop logic_lock ") for line in lines)
    assert any("rise_delay=2e-09" in line for line in lines)
    deck = loop.loop_deck(Path(__file__), [".ic v(x)=0"], 100e-9, 0.7, base=Path(__file__).parent)
    assert "stop when v(LOCK_LATE) > 0.35" in deck
    assert deck.index("stop when") < deck.index("tran ")


def test_ports_match_the_top_level():
    text = (ROOT / "spice" / "habqdll.sp").read_text()
    header = text[:text.index("\n\n")].replace("\n+", " ").split()
    assert header[0] == ".subckt" and header[1] == "habqdll"
    renamed = {"0": "VSS", "SUPPLY": "VDD"}
    assert header[2:] == [renamed.get(port, port) for port in loop.PORTS]


def test_update_errors_average_the_cycles_of_each_update():
    import numpy as np
    period = loop.PERIOD
    updates = loop.START + 0.1e-9 + loop.UPDATE * np.arange(4)
    cycles = updates[0] + period * np.arange(48) + period / 4
    errors = np.repeat([3e-12, 2e-12, 1e-12], 16)
    run = {"updates": np.concatenate([[loop.START - loop.UPDATE], updates]), "cycles": cycles, "errors": errors}
    assert loop.update_errors(run) == pytest.approx([3e-12, 2e-12, 1e-12])
    run["cycles"] = cycles[16:]
    run["errors"] = errors[16:]
    with pytest.raises(measure.MeasureError):
        loop.update_errors(run)
