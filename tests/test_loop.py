import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import cosim, loop  # noqa: E402
from habqdll import measure, netlist, ngspice  # noqa: E402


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
    deck = loop.loop_deck(Path(__file__), [".ic v(x)=0"], 100e-9, 0.7, "0" * len(cosim.OUTPUTS),
                          base=Path(__file__).parent)
    assert "stop when v(LOCK_LATE) > 0.35" in deck
    assert deck.index("stop when") < deck.index("tran ")
    # the run starts from an operating point with its initial conditions forced, never from uic
    assert "uic" not in deck.split(".control")[1]


def test_waves_carry_the_comparator_and_its_inputs():
    deck = loop.loop_deck(Path(__file__), [".ic v(x)=0"], 100e-9, 0.7, "0" * len(cosim.OUTPUTS),
                          base=Path(__file__).parent)
    line = next(line for line in deck.splitlines() if line.startswith("wrdata waves.txt"))
    vectors = line.split()[2:]
    assert len(vectors) == len(loop.WAVES)
    assert vectors[loop.WAVES.index("cmp")] == "v(CMP)"
    assert vectors[loop.WAVES.index("flp")] == "v(xdut.flp)" and vectors[loop.WAVES.index("fln")] == "v(xdut.fln)"


def test_read_waves_checks_the_column_count(tmp_path):
    import numpy as np
    path = tmp_path / "waves.txt"
    np.savetxt(path, np.ones((3, len(loop.WAVES) + 1)))
    assert loop.read_waves(path).shape == (3, len(loop.WAVES) + 1)
    np.savetxt(path, np.ones((3, len(loop.WAVES))))
    with pytest.raises(measure.MeasureError):
        loop.read_waves(path)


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


CELLS = {
    "top": (["A", "Y", "VSUP", "VSS"], ["xa A B VSUP VSS inv", "xb B Y VSUP VSS inv",
                                         "Nsink VSUP A VSS VSS nmos_rvt nfin=2", "Nother B A VSS VSS nmos_rvt nfin=2",
                                         "Rload Y VSUP 1k", "Cdec VSUP VSS 1p"]),
    "inv": (["IN", "OUT", "VP", "VN"], ["Np OUT IN VP VP pmos_lvt nfin=2", "Nn OUT IN VN VN nmos_lvt nfin=2"]),
}


def test_supply_draw_follows_the_hierarchy_and_the_current_sign():
    rows = loop.supply_draw(CELLS, "top", "VSUP", "xdut.")
    assert sorted(rows) == sorted([("@n.xdut.xa.np[ids]", -1), ("@n.xdut.xb.np[ids]", -1),
                                   ("@n.xdut.nsink[ids]", 1), ("@r.xdut.rload[i]", -1), ("@c.xdut.cdec[i]", 1)])
    assert loop.supply_draw(CELLS, "inv", "VN", "") == [("@n.nn[ids]", -1)]


def test_supply_draw_fails_without_a_device_or_cell():
    with pytest.raises(netlist.NetlistError):
        loop.supply_draw(CELLS, "top", "NOWHERE", "")
    with pytest.raises(netlist.NetlistError):
        loop.supply_draw(CELLS, "missing", "VSUP", "")
    broken = dict(CELLS, top=(["A"], ["xa A B inv"]))
    with pytest.raises(netlist.NetlistError):
        loop.supply_draw(broken, "top", "A", "")


def test_period_mean_of_a_pulse_train():
    import numpy as np
    t = np.arange(0, 10 * loop.PERIOD, 1e-13)
    high = (t % loop.PERIOD) < 0.25 * loop.PERIOD
    assert loop.period_mean(t, np.where(high, 4e-3, 0.0), loop.PERIOD, 4) == pytest.approx(1e-3, rel=0.01)
    with pytest.raises(measure.MeasureError):
        loop.period_mean(t[t > 8 * loop.PERIOD], high, loop.PERIOD, 4)


def held_waves(vreg_slope, other_slope, update=loop.UPDATE):
    import numpy as np
    t = np.arange(0, 2 * update + 1e-12, 1e-12)
    ripple = 5e-3 * np.sin(2 * np.pi * t / loop.PERIOD)
    return t, {"vreg": 0.45 + vreg_slope * t / update + ripple, "xdac.t16": 0.55 + other_slope * t / update,
               "xldo.nt": 0.43 + 1e-6 * t / update}


def test_held_figures_read_a_known_drift_per_update():
    t, waves = held_waves(0.2e-3, -0.5e-3)
    drift, slowest = loop.held_figures(t, waves)
    assert drift["vreg"] == pytest.approx(0.2e-3, rel=0.02)
    assert slowest == "xdac.t16" and drift[slowest] == pytest.approx(-0.5e-3, rel=0.02)
    t, waves = held_waves(-0.2e-3, 0.0)
    drift, slowest = loop.held_figures(t, waves)
    assert drift["vreg"] == pytest.approx(-0.2e-3, rel=0.02)
    assert slowest == "xldo.nt"


def test_held_figures_need_the_whole_record():
    t, waves = held_waves(0.2e-3, 0.0)
    cut = t < 1.5 * loop.UPDATE
    with pytest.raises(measure.MeasureError):
        loop.held_figures(t[cut], {node: value[cut] for node, value in waves.items()})
    waves["vreg"][10] = float("nan")
    with pytest.raises(measure.MeasureError):
        loop.held_figures(t, waves)
    with pytest.raises(measure.MeasureError):
        loop.held_figures(t, {"xdac.t16": waves["xdac.t16"]})


def test_ic_lines_give_every_node_once():
    values = {f"xdut.n{k}": 0.001 * k for k in range(40)}
    lines = loop.ic_lines(values)
    assert len(lines) == 3 and all(line.startswith(".ic ") for line in lines)
    found = dict(item.split("=") for line in lines for item in line.split()[1:])
    assert found == {f"v(xdut.n{k})": f"{0.001 * k:.7g}" for k in range(40)}


def test_reversal_inside_the_reset_is_taken_out_and_counted():
    text = "a\nError: time reversal (2.3e-11->2.163673969e-11) in Icarus Shim VPI!\nb\n"
    cleaned, count = loop.reset_reversals(text)
    assert count == 1 and "reversal" not in cleaned and cleaned.startswith("a\n") and "b" in cleaned


def test_reversal_after_the_release_or_garbled_stays():
    after = f"Error: time reversal ({loop.START + 1e-12:g}->{loop.START - 1e-12:g}) in Icarus Shim VPI!\n"
    garbled = "Error: time reversal (2.3e-11->x) in Icarus Shim VPI!\n"
    negative = "Error: time reversal (2e-12->-1e-12) in Icarus Shim VPI!\n"
    for text in (after, garbled, negative):
        cleaned, count = loop.reset_reversals(text)
        assert count == 0 and cleaned == text
    with pytest.raises(ngspice.SimulationError):
        ngspice.check(loop.reset_reversals(after + "habqdll_done\n")[0], "loop", 0)


def test_stopped_run_with_a_reversal_in_the_reset_passes_and_one_after_fails(folder):
    # quoted, since ngspice's echo takes an unquoted > for a redirection
    inside = 'echo "Error: time reversal (2.3e-11->2.2e-11) in Icarus Shim VPI!"'
    stopped, _, _ = loop.run_to_lock(small_deck(["stop when v(lock_late) > 0.5", "tran 10p 20n", inside]), folder)
    assert stopped and "time reversal" in (folder / "loop.log").read_text()
    after = inside.replace("2.3e-11->2.2e-11", "4e-09->3.9e-09")
    with pytest.raises(ngspice.SimulationError):
        loop.run_to_lock(small_deck(["stop when v(lock_late) > 0.5", "tran 10p 20n", after]), folder)


def test_the_loop_model_takes_the_whole_ip_nulls():
    from habqdll import model

    params = model.load_corner("tt")
    runs = {}
    quarter = loop.PERIOD / 4 * 1e12
    # normal null 0.6 ps early, swapped 0.2 ps late at 7 mV/ps, test mode -15 and +15 mV
    for mode, null in (("normal", -0.6), ("swap", 0.2)):
        for code, delay in ((14, 78.7), (18, 77.3)):
            runs[(mode, code)] = {"delay_ps": delay, "vreg_mv": params.detector_vreg_v * 1e3,
                                  "level_mv": -7.0 * (delay - quarter - null)}
    runs[("offset", 16)] = {"delay_ps": 78.0, "vreg_mv": 447.0, "level_mv": -15.0}
    runs[("offset_swap", 16)] = {"delay_ps": 78.0, "vreg_mv": 447.0, "level_mv": 15.0}
    compared, terms = loop.whole_ip_model(params, runs)
    gain = params.detector_gain_v_per_s * 1e-9
    assert compared.timing_offset_s == pytest.approx(-0.4e-12)
    assert compared.timing_offset_s * 1e12 + compared.detector_offset_v * 1e3 / gain == pytest.approx(-0.6)
    assert compared.tmode_feedthrough_v == pytest.approx(-15e-3)
    assert compared.sources["timing_offset_s"].startswith("measured: whole IP open-loop at tt in the loop bench")
    # everything else stays the fit's
    assert compared.detector_gain_v_per_s == params.detector_gain_v_per_s
    assert compared.filter_taus_s == params.filter_taus_s
