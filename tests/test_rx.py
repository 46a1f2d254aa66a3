import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import rx  # noqa: E402
from habqdll.measure import MeasureError  # noqa: E402

PERIOD = 312.5e-12


def square(high_fraction, cycles=8):
    rises = np.arange(cycles) * PERIOD
    return rises, rises[:-1] + high_fraction * PERIOD


def test_duty_error_sign_and_size():
    assert rx.duty_error_pct(*square(0.55)) == pytest.approx(5.0, abs=1e-9)
    assert rx.duty_error_pct(*square(0.45)) == pytest.approx(-5.0, abs=1e-9)
    assert rx.duty_error_pct(*square(0.5)) == pytest.approx(0.0, abs=1e-9)


def test_duty_error_rejects_missing_edges():
    rises, falls = square(0.5)
    with pytest.raises(MeasureError):
        rx.duty_error_pct(rises, np.delete(falls, 3))
    with pytest.raises(MeasureError):
        rx.duty_error_pct(rises[:1], falls)
    with pytest.raises(MeasureError):
        rx.duty_error_pct(rises, [])


def test_skew_sign_in_both_orders():
    base = np.arange(6) * PERIOD
    assert rx.skew(base + 1e-12, base, PERIOD) == pytest.approx(1e-12, rel=1e-6)
    assert rx.skew(base, base + 1e-12, PERIOD) == pytest.approx(-1e-12, rel=1e-6)
    assert rx.skew(base + 2e-12, base, PERIOD) == pytest.approx(2e-12, rel=1e-6)


def test_skew_rejects_unpaired_or_empty():
    base = np.arange(6) * PERIOD
    with pytest.raises(MeasureError):
        rx.skew(base + PERIOD / 2, base, PERIOD)
    with pytest.raises(MeasureError):
        rx.skew([], base, PERIOD)


STEP_TIMES = [(15e-9, 10.0), (20e-9, -10.0)]


def drifting_steps(first_ps, second_ps, drift_ps_per_ns=-0.005, settle=0.4e-9):
    """CK delays at 3.2 GHz with a linear drift and two settling steps of the given sizes."""
    times = 5e-9 + PERIOD / 4 + np.arange(64) * PERIOD
    values = 48.5 + drift_ps_per_ns * times * 1e9
    for (when, _), size in zip(STEP_TIMES, (first_ps, second_ps)):
        late = times >= when
        values[late] += size * (1 - np.exp(-(times[late] - when) / settle))
    return times, values


def test_step_changes_take_out_the_drift():
    changes = rx.step_changes(*drifting_steps(-0.21, 0.21), STEP_TIMES, 5e-9)
    assert changes[0] == pytest.approx(-0.021, rel=0.03)
    assert changes[1] == pytest.approx(-0.021, rel=0.03)
    changes = rx.step_changes(*drifting_steps(-0.42, 0.0), STEP_TIMES, 5e-9)
    assert changes[0] == pytest.approx(-0.042, rel=0.03)
    assert changes[1] == pytest.approx(0.0, abs=0.005 * 0.042)
    changes = rx.step_changes(*drifting_steps(0.21, -0.105, drift_ps_per_ns=0.01), STEP_TIMES, 5e-9)
    assert changes[0] == pytest.approx(0.021, rel=0.03)
    assert changes[1] == pytest.approx(0.0105, rel=0.03)


def test_step_changes_of_a_trend_alone_are_zero():
    changes = rx.step_changes(*drifting_steps(0.0, 0.0), STEP_TIMES, 5e-9)
    assert changes == pytest.approx([0.0, 0.0], abs=1e-9)


def test_step_changes_fit_no_span_across_an_earlier_step():
    times, values = drifting_steps(-0.21, 0.21)
    with pytest.raises(MeasureError):
        rx.step_changes(times, values, [(15e-9, 10.0), (16e-9, -10.0)], 5e-9)


def test_step_changes_reject_bad_input():
    times, values = drifting_steps(-0.21, 0.21)
    with pytest.raises(MeasureError):
        rx.step_changes(times, values, [(6e-9, 10.0)], 5e-9)
    with pytest.raises(MeasureError):
        rx.step_changes(times, values, [(15e-9, 0.0)], 5e-9)
    with pytest.raises(MeasureError):
        rx.step_changes(times, values[:-1], STEP_TIMES, 5e-9)
    with pytest.raises(MeasureError):
        rx.step_changes(times, values, [(30e-9, 10.0)], 5e-9)


def stepped(before_ps, after_ps, move=1.5e-9, count=12):
    """Edge times from 0.4 ns and delays that take after_ps from the first edge after move."""
    times = 0.4e-9 + np.arange(count) * PERIOD
    return times, np.where(times < move, before_ps, after_ps) * 1e-12


def test_step_sensitivity_keeps_its_sign_in_both_orders():
    low, high = stepped(41.83, 41.83 + 0.2), stepped(41.83, 41.83 - 0.2)
    assert rx.step_sensitivity(low, high, 20e-3, 1.5e-9) == pytest.approx(-0.4e-12 / 20e-3, rel=1e-6)
    assert rx.step_sensitivity(high, low, 20e-3, 1.5e-9) == pytest.approx(0.4e-12 / 20e-3, rel=1e-6)


def test_step_sensitivity_takes_the_peak_after_the_move():
    times, delays = stepped(41.83, 41.83)
    after = times >= 1.5e-9
    answer = np.zeros(times.size)
    answer[after] = -0.47e-12 * np.exp(-(times[after] - times[after][1]) ** 2 / 1e-19) - 0.38e-12
    peak = rx.step_sensitivity((times, delays), (times, delays + answer), 20e-3, 1.5e-9)
    assert peak == pytest.approx(-0.85e-12 / 20e-3, rel=1e-6)


def test_step_sensitivity_rejects_runs_that_differ_early_or_do_not_match():
    low, high = stepped(41.83, 41.83), stepped(41.5, 41.5)
    with pytest.raises(MeasureError):
        rx.step_sensitivity(low, high, 20e-3, 1.5e-9)
    low, high = stepped(41.83, 41.83), stepped(41.83, 41.48)
    with pytest.raises(MeasureError):
        rx.step_sensitivity(low, (high[0] + 5e-12, high[1]), 20e-3, 1.5e-9)
    with pytest.raises(MeasureError):
        rx.step_sensitivity((low[0][:6], low[1][:6]), high, 20e-3, 1.5e-9)
    with pytest.raises(MeasureError):
        rx.step_sensitivity(low, high, 0.0, 1.5e-9)


def fake_run(tmp_path, decks):
    """An ngspice stand-in that writes a CK lagging the input by 41.83 ps, by 0.35 ps less once VDD has
    moved up and by 0.35 ps more once it has moved down."""
    def run(text, folder, name, minutes=30):
        decks.append((name, text))
        t = np.linspace(0, 5e-9, 5001)
        ckin = np.sin(2 * np.pi * (t - 1e-9) / PERIOD)
        change = 0.175e-12 if text.count("0.69)") == 1 else -0.175e-12
        lag = 41.83e-12 + np.where(t > 1.6e-9, change, 0.0)
        ck = 0.225 + 0.225 * np.sin(2 * np.pi * (t - 1e-9 - lag) / PERIOD)
        np.savetxt(tmp_path / "wave.txt", np.column_stack([t, 0.45 + ckin / 10, t, 0.45 - ckin / 10, t, ck]))
        return {}, 1.0
    return run


def test_supply_sensitivity_moves_each_run_from_the_nominal_operating_point(monkeypatch, tmp_path):
    decks = []
    monkeypatch.setattr(rx.ngspice, "run", fake_run(tmp_path, decks))
    value, cpu = rx.supply_sensitivity(tmp_path, 0.7, 0.45)
    assert [name for name, _ in decks] == ["rx_supply_low", "rx_supply_high"]
    assert "Vdd VDD 0 PWL(0 0.7 1.5000e-09 0.7 1.5250e-09 0.69)" in decks[0][1]
    assert "Vdd VDD 0 PWL(0 0.7 1.5000e-09 0.7 1.5250e-09 0.71)" in decks[1][1]
    assert value == pytest.approx(-0.35e-12 / 20e-3, rel=1e-2)
    assert cpu == 2.0


def test_supply_loads_keep_the_line_and_put_gates_on_ckd():
    lines = rx.supply_loads()
    names = [line.split()[0].lower() for line in lines]
    assert "xline" in names and "xrx" in names and "xdiv" not in names and "vrstb" not in names
    assert any(line.startswith("Nckd_n CKDX CKD ") for line in lines)


SOLUTION = ("Initial Transient Solution\n--------------------------\n\nNode Voltage\n---- -------\n"
            "ck 0.3125\nxrx.outp 0.41\nvdd#branch -1e-4\n\nNo. of Data Rows : 2\n")


def test_supply_runs_share_the_first_operating_point(monkeypatch, tmp_path):
    decks = []
    wave = fake_run(tmp_path, decks)

    def run(text, folder, name, minutes=30):
        (tmp_path / f"{name}.log").write_text(SOLUTION)
        return wave(text, folder, name, minutes)

    monkeypatch.setattr(rx.ngspice, "run", run)
    value, _ = rx.supply_sensitivity(tmp_path, 0.7, 0.45)
    assert value == pytest.approx(-0.35e-12 / 20e-3, rel=1e-2)
    assert ".nodeset" not in decks[0][1]
    assert ".nodeset v(ck)=3.125000e-01 v(xrx.outp)=4.100000e-01" in decks[1][1].split("\n")


def test_supply_runs_without_a_listed_solution_each_find_their_own(monkeypatch, tmp_path, capsys):
    decks = []
    wave = fake_run(tmp_path, decks)

    def run(text, folder, name, minutes=30):
        (tmp_path / f"{name}.log").write_text("Circuit: rx supply step\nhabqdll_done\n")
        return wave(text, folder, name, minutes)

    monkeypatch.setattr(rx.ngspice, "run", run)
    value, _ = rx.supply_sensitivity(tmp_path, 0.7, 0.45)
    assert value == pytest.approx(-0.35e-12 / 20e-3, rel=1e-2)
    assert not any(".nodeset" in text for _, text in decks)
    assert "finds its own operating point" in capsys.readouterr().err
