import os
import subprocess
import threading
import time

import pytest

from habqdll import deck_cache, ngspice


@pytest.fixture(autouse=True)
def fixed_simulator(monkeypatch):
    monkeypatch.setattr(deck_cache, "simulator", lambda: {"version": "ngspice-45 stand-in", "binary": "0"})


def run_folder(base, name):
    folder = base / name
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")
    return folder


def deck(folder, text=None, name="deck"):
    path = folder / f"{name}.sp"
    path.write_text(text or "* deck\n.include params.inc\nR1 a 0 1k\n.control\nop\nwrdata out.txt v(a)\n"
                            "echo habqdll_done\n.endc\n.end\n")
    return path


class Simulator:
    """A stand-in for ngspice that writes an output file and a log and counts its calls."""

    def __init__(self, value=1.5, error=None):
        self.calls = 0
        self.value = value
        self.error = error

    def __call__(self, folder, name="deck"):
        def simulate():
            self.calls += 1
            (folder / "out.txt").write_text(f"0 {self.value!r}\n")
            (folder / f"{name}.log").write_text(f"x = {self.value!r}\nhabqdll_done\n")
            if self.error:
                raise ngspice.SimulationError(self.error)
            return {"x": self.value}, 2.0
        return simulate


def cached_run(root, folder, simulate, name="deck", minutes=1):
    with deck_cache.enabled(root):
        return deck_cache.run(folder / f"{name}.sp", folder, name, minutes, simulate)


def test_a_hit_gives_the_first_run_files_and_measures_without_a_run(tmp_path):
    root, simulator = tmp_path / "cache", Simulator()
    first = run_folder(tmp_path, "first")
    (first / "params.inc").write_text(".param a=1\n")
    deck(first)
    assert cached_run(root, first, simulator(first)) == ({"x": 1.5}, 2.0)

    second = run_folder(tmp_path, "second")
    (second / "params.inc").write_text(".param a=1\n")
    deck(second)
    with deck_cache.enabled(root) as tally:
        result = deck_cache.run(second / "deck.sp", second, "deck", 1, simulator(second))
    assert result == ({"x": 1.5}, 0.0)
    assert simulator.calls == 1
    assert (tally.hits, tally.runs) == (1, 1)
    for file in ("out.txt", "deck.log"):
        assert (second / file).read_bytes() == (first / file).read_bytes()


def test_a_changed_include_misses(tmp_path):
    root, simulator = tmp_path / "cache", Simulator()
    library = tmp_path / "cells.sp"
    library.write_text(".subckt cell a\nR1 a 0 1k\n.ends\n")
    text = f"* deck\n.include {library}\n.include params.inc\n.control\nop\necho habqdll_done\n.endc\n.end\n"
    folders = []
    for name in ("first", "second"):
        folder = run_folder(tmp_path, name)
        (folder / "params.inc").write_text(".param a=1\n")
        deck(folder, text)
        folders.append(folder)
    cached_run(root, folders[0], simulator(folders[0]))
    library.write_text(".subckt cell a\nR1 a 0 2k\n.ends\n")
    cached_run(root, folders[1], simulator(folders[1]))
    assert simulator.calls == 2


def test_a_changed_file_of_the_run_folder_misses(tmp_path):
    root, simulator = tmp_path / "cache", Simulator()
    folders = []
    for name, value in (("first", 1), ("second", 2)):
        folder = run_folder(tmp_path, name)
        (folder / "params.inc").write_text(f".param a={value}\n")
        deck(folder)
        folders.append(folder)
    for folder in folders:
        cached_run(root, folder, simulator(folder))
    assert simulator.calls == 2


def test_an_osdi_file_of_the_startup_file_enters_the_key(tmp_path):
    osdi = tmp_path / "model.osdi"
    osdi.write_bytes(b"first")
    folder = run_folder(tmp_path, "run")
    (folder / ".spiceinit").write_text(f"set num_threads=1\nosdi {osdi}\n")
    (folder / "params.inc").write_text(".param a=1\n")
    deck(folder)
    before = deck_cache.key(folder / "deck.sp", folder, "deck")
    time.sleep(0.01)
    osdi.write_bytes(b"second")
    assert deck_cache.key(folder / "deck.sp", folder, "deck") != before


def test_the_run_folder_path_does_not_enter_the_key(tmp_path):
    keys = []
    for name in ("first", "second"):
        folder = run_folder(tmp_path / name, "run")
        (folder / "params.inc").write_text(".param a=1\n")
        deck(folder, f"* deck in {folder}\n.include {folder}/params.inc\n.control\nop\necho habqdll_done\n.endc\n.end\n")
        keys.append(deck_cache.key(folder / "deck.sp", folder, "deck"))
    assert keys[0] == keys[1]


def test_the_run_name_and_outputs_left_from_an_earlier_run(tmp_path):
    folder = run_folder(tmp_path, "run")
    (folder / "params.inc").write_text(".param a=1\n")
    deck(folder)
    fresh = deck_cache.key(folder / "deck.sp", folder, "deck")
    # an output of an earlier run is written by the deck, not read
    (folder / "out.txt").write_text("stale\n")
    assert deck_cache.key(folder / "deck.sp", folder, "deck") == fresh
    assert deck_cache.key(folder / "deck.sp", folder, "other") != fresh


@pytest.mark.parametrize("line", ["load state.raw", "source more.cir", "codemodel extra.cm", "shell cp a b",
                                  "wrdata /tmp/out.txt v(a)", "print v(a) > ../out.txt"])
def test_a_control_line_that_the_key_cannot_follow_runs_uncached(tmp_path, line):
    root, simulator = tmp_path / "cache", Simulator()
    folder = run_folder(tmp_path, "run")
    deck(folder, f"* deck\nR1 a 0 1k\n.control\nop\n{line}\necho habqdll_done\n.endc\n.end\n")
    for _ in range(2):
        with deck_cache.enabled(root) as tally:
            assert deck_cache.run(folder / "deck.sp", folder, "deck", 1, simulator(folder))[1] == 2.0
        assert tally.runs == 1 and tally.hits == 0 and len(tally.unkeyed) == 1
    assert simulator.calls == 2


def test_a_logic_model_runs_uncached(tmp_path):
    folder = run_folder(tmp_path, "run")
    deck(folder, '* deck\n.model logic d_cosim simulation="ivlng" sim_args=["logic.vvp"]\n.control\nop\n'
                 "echo habqdll_done\n.endc\n.end\n")
    with pytest.raises(deck_cache.Unkeyed):
        deck_cache.key(folder / "deck.sp", folder, "deck")


def test_a_capacitor_named_like_a_command_is_kept(tmp_path):
    folder = run_folder(tmp_path, "run")
    deck(folder, "* deck\nCd a 0 1p\nRsource a 0 1k\n.control\nop\necho habqdll_done\n.endc\n.end\n")
    deck_cache.key(folder / "deck.sp", folder, "deck")


def test_nothing_is_cached_outside_the_context(tmp_path):
    folder = run_folder(tmp_path, "run")
    deck(folder)
    (folder / "params.inc").write_text(".param a=1\n")
    simulator = Simulator()
    for _ in range(2):
        deck_cache.run(folder / "deck.sp", folder, "deck", 1, simulator(folder))
    assert simulator.calls == 2


def test_a_failed_run_is_not_stored(tmp_path):
    root = tmp_path / "cache"
    folder = run_folder(tmp_path, "run")
    (folder / "params.inc").write_text(".param a=1\n")
    deck(folder)
    failing = Simulator(error="deck: ngspice exit 1")
    with pytest.raises(ngspice.SimulationError):
        cached_run(root, folder, failing(folder))
    assert not [path for path in root.iterdir() if not path.name.startswith(".") and not path.suffix]
    assert not list(root.glob("*.lock"))
    passing = Simulator()
    assert cached_run(root, folder, passing(folder)) == ({"x": 1.5}, 2.0)
    assert passing.calls == 1


def dead_pid():
    process = subprocess.Popen(["true"])
    process.wait()
    return process.pid


def prepared(tmp_path):
    root = tmp_path / "cache"
    root.mkdir()
    folder = run_folder(tmp_path, "run")
    (folder / "params.inc").write_text(".param a=1\n")
    deck(folder)
    return root, folder, deck_cache.key(folder / "deck.sp", folder, "deck")


def test_a_dead_lock_holder_is_taken_over(tmp_path):
    root, folder, key = prepared(tmp_path)
    (root / f"{key}.lock").write_text(f"{dead_pid()} abc\n")
    simulator = Simulator()
    started = time.monotonic()
    assert cached_run(root, folder, simulator(folder)) == ({"x": 1.5}, 2.0)
    assert simulator.calls == 1 and time.monotonic() - started < 10
    assert (root / key / "manifest.json").is_file() and not (root / f"{key}.lock").exists()


def test_a_live_lock_holder_is_waited_for_and_its_result_taken(tmp_path):
    root, folder, key = prepared(tmp_path)
    holder = subprocess.Popen(["sleep", "30"])
    try:
        (root / f"{key}.lock").write_text(f"{holder.pid} abc\n")
        source = run_folder(tmp_path, "source")

        def publish():
            time.sleep(1.5)
            (source / "out.txt").write_text("0 7.25\n")
            (source / "deck.log").write_text("x = 7.25\n")
            deck_cache.publish(root / key, source, ["out.txt", "deck.log"], {"x": 7.25}, "deck")
            (root / f"{key}.lock").unlink()
        thread = threading.Thread(target=publish)
        thread.start()
        simulator = Simulator()
        assert cached_run(root, folder, simulator(folder)) == ({"x": 7.25}, 0.0)
        thread.join()
    finally:
        holder.kill()
        holder.wait()
    assert simulator.calls == 0
    assert (folder / "out.txt").read_text() == "0 7.25\n"


def test_a_holder_whose_run_failed_leaves_the_run_to_the_waiter(tmp_path):
    root, folder, key = prepared(tmp_path)
    lock = root / f"{key}.lock"
    lock.write_text(f"{os.getpid()} abc\n")
    threading.Timer(1.0, lock.unlink).start()
    simulator = Simulator()
    assert cached_run(root, folder, simulator(folder)) == ({"x": 1.5}, 2.0)
    assert simulator.calls == 1


def test_a_waiter_stops_at_its_own_time_out(tmp_path, monkeypatch):
    root, folder, key = prepared(tmp_path)
    (root / f"{key}.lock").write_text(f"{os.getpid()} abc\n")
    simulator = Simulator()
    with pytest.raises(deck_cache.CacheError, match="waited"):
        cached_run(root, folder, simulator(folder), minutes=0.02)
    assert simulator.calls == 0


def test_ngspice_turns_a_wait_past_the_time_out_into_a_simulation_error(tmp_path, monkeypatch):
    root, folder, key = prepared(tmp_path)
    (root / f"{key}.lock").write_text(f"{os.getpid()} abc\n")
    monkeypatch.setattr(ngspice, "CACHE", root)
    with ngspice.cached():
        with pytest.raises(ngspice.SimulationError, match="waited"):
            ngspice.execute(folder / "deck.sp", folder, "deck", 0.02)


@pytest.mark.parametrize("damage", ["no manifest", "garbled manifest", "missing file", "changed file"])
def test_a_damaged_entry_is_run_again(tmp_path, damage, capsys):
    root, folder, key = prepared(tmp_path)
    cached_run(root, folder, Simulator(value=1.5)(folder))
    entry = root / key
    if damage == "no manifest":
        (entry / "manifest.json").unlink()
    elif damage == "garbled manifest":
        (entry / "manifest.json").write_text("{\"format\": 1, \"files\": ")
    elif damage == "missing file":
        (entry / "files" / "out.txt").unlink()
    else:
        (entry / "files" / "out.txt").write_text("0 9.0\n")
    simulator = Simulator(value=2.5)
    assert cached_run(root, folder, simulator(folder)) == ({"x": 2.5}, 2.0)
    assert simulator.calls == 1
    assert "runs again" in capsys.readouterr().err
    assert deck_cache.read_entry(entry)["measures"] == {"x": 2.5}


def test_a_run_that_shares_its_folder_is_not_stored(tmp_path):
    root, folder, key = prepared(tmp_path)

    def simulate():
        # another run in the same folder at the same time
        with deck_cache.occupying(folder):
            return Simulator()(folder)()
    cached_run(root, folder, simulate)
    assert not (root / key).exists()


def test_a_second_publisher_of_the_same_key_leaves_the_first_entry(tmp_path):
    root, folder, key = prepared(tmp_path)
    (folder / "out.txt").write_text("first\n")
    deck_cache.publish(root / key, folder, ["out.txt"], {"x": 1.0}, "deck")
    (folder / "out.txt").write_text("second\n")
    deck_cache.publish(root / key, folder, ["out.txt"], {"x": 2.0}, "deck")
    assert deck_cache.read_entry(root / key)["measures"] == {"x": 1.0}
    assert [path.name for path in root.iterdir()] == [key]


def test_an_included_file_enters_the_key_by_its_content_without_its_comments(tmp_path):
    # signoff writes the netlist of every bench in the bench's own folder, named in its first line
    keys = []
    for bench in ("loop", "model"):
        base = tmp_path / bench / "tt"
        base.mkdir(parents=True)
        (base / "cells.spice").write_text(f"* The cells of bench {bench}\n.subckt cell a\nR1 a 0 1k\n.ends\n")
        folder = run_folder(base, "fit")
        deck(folder, f"* deck\n.include {base}/cells.spice\n.control\nop\necho habqdll_done\n.endc\n.end\n")
        keys.append(deck_cache.key(folder / "deck.sp", folder, "deck"))
    assert keys[0] == keys[1]
    (tmp_path / "model" / "tt" / "cells.spice").write_text("* The cells of bench model\n.subckt cell a\nR1 a 0 2k\n.ends\n")
    assert deck_cache.key(folder / "deck.sp", folder, "deck") != keys[0]


def test_a_file_rewritten_at_once_with_the_same_size_gets_a_new_hash(tmp_path):
    path = tmp_path / "params.inc"
    path.write_text(".param a=1\n")
    first = deck_cache.file_hash(path)
    path.write_text(".param a=2\n")
    assert deck_cache.file_hash(path) != first
