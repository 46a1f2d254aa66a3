import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import noise  # noqa: E402
from habqdll import netlist  # noqa: E402
from habqdll.measure import MeasureError  # noqa: E402

CASES = ROOT / "tests" / "cases"
F = noise.sweep_frequencies("dec 10 1e5 1e11")
SHARE = (noise.HIGH_HZ - noise.LOW_HZ) / (noise.FREQUENCY / 2)


# white noise through a sensitivity

def test_white_source_gives_its_rms():
    # 0.5 ps/fC over a 20 ps window of 1.6e-22 A^2/Hz: variance 500^2 * 0.8e-22 * 20e-12
    white, flicker = noise.node_variance([500.0], [20e-12], [1.6e-22], np.zeros((1, F.size)), F)
    assert np.sqrt(white) == pytest.approx(20e-15 * np.sqrt(SHARE), rel=1e-9)
    assert flicker == 0.0


def test_white_windows_add_in_variance_in_either_order():
    first = noise.node_variance([500.0, 250.0], [20e-12, 10e-12], [1.6e-22, 3.2e-22], np.zeros((2, F.size)), F)[0]
    second = noise.node_variance([250.0, 500.0], [10e-12, 20e-12], [3.2e-22, 1.6e-22], np.zeros((2, F.size)), F)[0]
    one = noise.node_variance([500.0], [20e-12], [1.6e-22], np.zeros((1, F.size)), F)[0]
    assert first == pytest.approx(second, rel=1e-12)
    assert first == pytest.approx(1.5 * one, rel=1e-9)


def test_white_variance_follows_the_window_and_the_square_of_the_sensitivity():
    base = noise.node_variance([500.0], [20e-12], [1.6e-22], np.zeros((1, F.size)), F)[0]
    assert noise.node_variance([500.0], [40e-12], [1.6e-22], np.zeros((1, F.size)), F)[0] == pytest.approx(2 * base)
    assert noise.node_variance([1000.0], [20e-12], [1.6e-22], np.zeros((1, F.size)), F)[0] == pytest.approx(4 * base)
    assert noise.node_variance([-500.0], [20e-12], [1.6e-22], np.zeros((1, F.size)), F)[0] == pytest.approx(base)


# flicker noise and the band

def test_one_over_f_integrates_over_the_band():
    k = 3e-15
    assert noise.band_integral(F, k / F) == pytest.approx(k * np.log(1.6e9 / 1e6), rel=1e-9)
    assert noise.band_integral(F, k / F, low=2e6) == pytest.approx(k * np.log(1.6e9 / 2e6), rel=1e-9)


def test_flat_density_integrates_to_its_bandwidth():
    assert noise.band_integral(F, np.full(F.size, 2e-20)) == pytest.approx(2e-20 * (1.6e9 - 1e6), rel=1e-9)


def test_flicker_through_a_sensitivity():
    k = 3e-15
    h, w = 400.0, 25e-12
    white, flicker = noise.node_variance([h], [w], [0.0], [k / F], F)
    assert white == 0.0
    assert flicker == pytest.approx((h * w) ** 2 * k * np.log(1600), rel=1e-9)


def test_flicker_instants_add_in_amplitude():
    k = 3e-15
    one = noise.node_variance([400.0], [25e-12], [0.0], [k / F], F)[1]
    two = noise.node_variance([400.0, -400.0], [25e-12, 25e-12], [0.0, 0.0], [k / F, k / F], F)[1]
    assert two == pytest.approx(4 * one, rel=1e-9)


def test_split_white_takes_the_plateau_under_a_rise_at_the_top():
    density = 1e-22 + 3e-15 / F + np.where(F > 2e10, 1e-22 * (F / 2e10) ** 2, 0.0)
    white, excess = noise.split_white(F, density)
    assert white == pytest.approx(1e-22 + 3e-15 / 2e10, rel=1e-6)
    assert excess[0] == pytest.approx(3e-15 / F[0] - 3e-15 / 2e10, rel=1e-9)


def test_split_white_keeps_the_excess_as_flicker():
    k = 3e-15
    density = 1e-22 + k / F
    white, excess = noise.split_white(F, density)
    assert white == pytest.approx(1e-22 + k / F[-1])
    assert excess[0] == pytest.approx(k / F[0] - k / F[-1], rel=1e-9)
    assert excess[-1] == 0.0


@pytest.mark.parametrize("low, high", [(1e4, 1.6e9), (1e6, 1e12), (2e9, 1e9)])
def test_a_band_outside_the_spectrum_fails(low, high):
    with pytest.raises(MeasureError):
        noise.band_integral(F, 1 / F, low, high)


def test_a_negative_density_fails():
    density = 1 / F
    density[3] = -1
    with pytest.raises(MeasureError):
        noise.band_integral(F, density)


# the loop's high-pass on VREG noise

def test_highpass_is_half_power_at_its_corner():
    assert noise.loop_highpass([noise.TRACKING_HZ])[0] == pytest.approx(0.5)
    assert noise.loop_highpass([10 * noise.TRACKING_HZ])[0] == pytest.approx(100 / 101)
    assert noise.loop_highpass([noise.TRACKING_HZ / 10])[0] == pytest.approx(1 / 101)


def test_vreg_white_noise_past_the_highpass():
    fine = noise.sweep_frequencies("dec 200 1e5 1e11")
    density, sensitivity, corner = 4e-17, 0.7e-9, 10e6
    f1, f2 = noise.LOW_HZ, noise.HIGH_HZ
    expected = sensitivity ** 2 * density * ((f2 - f1) - corner * (np.arctan(f2 / corner) - np.arctan(f1 / corner)))
    got = noise.vreg_variance(sensitivity, fine, np.full(fine.size, density), corner)
    assert got == pytest.approx(expected, rel=1e-4)
    untracked = noise.vreg_variance(sensitivity, fine, np.full(fine.size, density), 1e-3)
    assert untracked == pytest.approx(sensitivity ** 2 * density * (f2 - f1), rel=1e-6)


def test_highpass_suppresses_flicker_below_the_corner():
    fine = noise.sweep_frequencies("dec 200 1e5 1e11")
    k = 1e-12
    tracked = noise.vreg_variance(1e-9, fine, k / fine)
    # f/(f^2 + fc^2) integrates to ln((f2^2 + fc^2) / (f1^2 + fc^2)) / 2
    expected = 1e-18 * k * 0.5 * np.log((1.6e9 ** 2 + 1e14) / (1e12 + 1e14))
    assert tracked == pytest.approx(expected, rel=1e-4)


def test_zero_tracking_bandwidth_fails():
    with pytest.raises(MeasureError):
        noise.loop_highpass([1e6], 0.0)


# root sum of squares

def test_root_sum_of_squares():
    assert noise.rss([0.3, 0.4]) == pytest.approx(0.5)
    assert noise.rss([0.4, 0.3, 0.0]) == pytest.approx(0.5)


@pytest.mark.parametrize("values", [[], [0.3, float("nan")], [0.3, -0.1]])
def test_root_sum_of_squares_of_bad_values_fails(values):
    with pytest.raises(MeasureError):
        noise.rss(values)


# .noise output

def write_spectrum(path, frequencies, density):
    path.write_text("".join(f" {f:.8e}  {d:.8e} \n" for f, d in zip(frequencies, density)))


def test_spectrum_reads_as_a_squared_density(tmp_path):
    f = noise.sweep_frequencies()
    write_spectrum(tmp_path / "s.txt", f, np.full(f.size, 4e-12))
    assert noise.read_spectrum(tmp_path / "s.txt", f) == pytest.approx(np.full(f.size, 1.6e-23))


def test_spectrum_case_file():
    f = noise.sweep_frequencies("dec 10 1e6 1e11")
    density = noise.read_spectrum(CASES / "noise_spectrum.txt", f)
    assert density[-1] == pytest.approx(2.65e-12 ** 2, rel=1e-3)
    assert density[0] > 4 * density[-1]


def test_missing_spectrum_fails(tmp_path):
    with pytest.raises(MeasureError):
        noise.read_spectrum(tmp_path / "absent.txt", noise.sweep_frequencies())


@pytest.mark.parametrize("case", ["noise_spectrum_garbled.txt", "noise_spectrum_short.txt"])
def test_garbled_spectrum_fails(case):
    with pytest.raises(MeasureError):
        noise.read_spectrum(CASES / case, noise.sweep_frequencies("dec 10 1e6 1e11"))


@pytest.mark.parametrize("bad", [float("nan"), -1e-12, 0.0])
def test_spectrum_with_a_bad_density_fails(tmp_path, bad):
    f = noise.sweep_frequencies()
    density = np.full(f.size, 4e-12)
    density[5] = bad
    write_spectrum(tmp_path / "s.txt", f, density)
    with pytest.raises(MeasureError):
        noise.read_spectrum(tmp_path / "s.txt", f)


def test_spectrum_on_another_sweep_fails(tmp_path):
    f = noise.sweep_frequencies()
    write_spectrum(tmp_path / "s.txt", f * 1.1, np.full(f.size, 4e-12))
    with pytest.raises(MeasureError):
        noise.read_spectrum(tmp_path / "s.txt", f)


def test_ascii_raw_case_file():
    raw = noise.read_raw(CASES / "noise_raw_ascii.raw")
    assert list(raw) == ["time", "v(ckout)", "v(xline.xstage1.out)"]
    assert raw["v(xline.xstage1.out)"] == pytest.approx([0.0, 0.22, 0.45])


def test_garbled_raw_fails(tmp_path):
    text = (CASES / "noise_raw_ascii.raw").read_text().replace("2.200000000000000e-01", "2.2000x0000000000e-01")
    (tmp_path / "bad.raw").write_text(text)
    with pytest.raises(MeasureError):
        noise.read_raw(tmp_path / "bad.raw")
    with pytest.raises(MeasureError):
        noise.read_raw(tmp_path / "absent.raw")


# kick runs

def test_edge_shifts_read_kicked_minus_reference():
    reference = np.arange(10) * noise.PERIOD
    kicked = reference.copy()
    kicked[4] += 0.3e-12
    kicked[6] -= 0.1e-12
    shifts = noise.edge_shifts(reference, kicked, [4, 6])
    assert shifts == pytest.approx([0.3e-12, -0.1e-12])


def test_a_kick_run_whose_edges_do_not_move_fails():
    reference = np.arange(10) * noise.PERIOD
    with pytest.raises(MeasureError):
        noise.edge_shifts(reference, reference.copy(), [4, 5, 6])
    with pytest.raises(MeasureError):
        noise.group_check(np.zeros(3), "p2")


def test_a_kick_run_that_loses_an_edge_fails():
    reference = np.arange(10) * noise.PERIOD
    with pytest.raises(MeasureError):
        noise.edge_shifts(reference, reference[:-1] + 1e-13, [4])
    with pytest.raises(MeasureError):
        noise.edge_shifts(reference, reference + 1e-13, [12])


def test_vreg_sensitivity_keeps_its_sign():
    change = np.array([0.5e-3, 0.45e-3, 0.4e-3])
    assert noise.vreg_sensitivity(-0.8e-9 * change, change) == pytest.approx(-0.8e-9)
    assert noise.vreg_sensitivity(0.8e-9 * change, change) == pytest.approx(0.8e-9)


def test_vreg_step_that_moves_nothing_fails():
    with pytest.raises(MeasureError):
        noise.vreg_sensitivity([1e-13, 1e-13], [0.0, 0.0])
    with pytest.raises(MeasureError):
        noise.vreg_sensitivity([0.0, 0.0], [1e-3, 1e-3])


# path trace and kick times

def pulse(t, rise, fall, period=noise.PERIOD, edge=10e-12, high=0.45):
    """A wave that rises at rise and falls at fall within each period (rise < fall)."""
    phase = np.mod(t, period)
    return high * np.clip(np.minimum((phase - rise) / edge + 0.5, (fall - phase) / edge + 0.5), 0, 1)


def test_trace_follows_each_edge_back():
    t = np.linspace(0, 3 * noise.PERIOD, 30001)
    waves = {"a": pulse(t, 50e-12, 200e-12), "b": 0.45 - pulse(t, 80e-12, 230e-12), "c": pulse(t, 100e-12, 260e-12)}
    output = 2 * noise.PERIOD + 100e-12
    traced = noise.trace(t, waves, [("a", "rise"), ("b", "fall"), ("c", "rise")], output)
    crossings = [entry[0] for entry in traced]
    assert crossings == pytest.approx([2 * noise.PERIOD + 50e-12, 2 * noise.PERIOD + 80e-12, output], abs=0.05e-12)
    assert [entry[2] for entry in traced] == pytest.approx([crossings[1], crossings[2], output], abs=1e-15)
    assert traced[0][1] == pytest.approx(10e-12, rel=0.02)


def test_trace_with_a_swapped_edge_finds_the_other_crossing():
    t = np.linspace(0, 3 * noise.PERIOD, 30001)
    waves = {"a": pulse(t, 50e-12, 200e-12), "c": pulse(t, 100e-12, 260e-12)}
    output = 2 * noise.PERIOD + 100e-12
    traced = noise.trace(t, waves, [("a", "fall"), ("c", "rise")], output)
    assert traced[0][0] == pytest.approx(noise.PERIOD + 200e-12, abs=0.05e-12)


def test_trace_of_a_node_that_does_not_swing_fails():
    t = np.linspace(0, 3 * noise.PERIOD, 3001)
    with pytest.raises(MeasureError):
        noise.trace(t, {"a": np.full(t.size, 0.2)}, [("a", "rise")], 2 * noise.PERIOD)


def test_instants_span_from_before_the_transition_to_the_next_node():
    times, widths = noise.instants(100e-12, 20e-12, 150e-12, 3)
    assert widths == pytest.approx([30e-12] * 3)
    assert times == pytest.approx([75e-12, 105e-12, 135e-12])


def test_schedule_aims_one_kick_at_each_edge():
    edges = np.arange(20) * noise.PERIOD + 10e-12
    schedule = noise.kick_schedule([[(-50e-12, 5e-12), (-40e-12, 5e-12)], [(-10e-12, 5e-12)]], 5, edges)
    assert [entry[4] for entry in schedule] == [5, 6, 7]
    assert [entry[2] for entry in schedule] == pytest.approx([edges[5] - 50e-12, edges[6] - 40e-12, edges[7] - 10e-12])
    with pytest.raises(MeasureError):
        noise.kick_schedule([[(-50e-12, 5e-12)] * 4], 18, edges)


def test_kick_lines_carry_their_charge():
    lines = noise.kick_lines([("l", 1e-9, 1.5e-15), ("lb", 1e-9, -1.5e-15)])
    assert len(lines) == 2
    words = lines[0].split("(")[1].rstrip(")").split()
    points = np.array(words, float).reshape(-1, 2)
    assert np.trapezoid(points[:, 1], points[:, 0]) == pytest.approx(1.5e-15, rel=1e-9)
    negative = np.array(lines[1].split("(")[1].rstrip(")").split(), float).reshape(-1, 2)
    assert np.trapezoid(negative[:, 1], negative[:, 0]) == pytest.approx(-1.5e-15, rel=1e-9)


# held decks

CELLS = """
.subckt inv A Y VDD VSS
Np Y A VDD VDD pmos_lvt nfin=2
Nn Y A VSS VSS nmos_lvt nfin=2 $ a comment
Cw_Y Y VSS {cwire}
.ends
.subckt two IN OUT VDD VSS
x1 IN MID VDD VSS inv
x2 MID OUT VDD VSS inv
R1 MID VSS {1k*rfac}
.ends
"""


def test_flatten_names_nets_as_ngspice_does():
    devices = noise.flatten(netlist.subcircuits([CELLS]), "Xbuf P Q VREG 0 two")
    nets = noise.block_nets(devices)
    assert nets == ["xbuf.mid", "p", "vreg", "q"]
    names = [name for name, _, _ in devices]
    assert names[0] == "np_xbuf_x1" and all(name[0] in "nrc" for name in names)
    assert devices[1][1] == ["xbuf.mid", "p", "0", "0"]
    assert devices[1][2] == ["nmos_lvt", "nfin=2"]


def test_flatten_of_an_unknown_cell_fails():
    with pytest.raises(MeasureError):
        noise.flatten(netlist.subcircuits([CELLS]), "Xbuf P Q VREG 0 three")


def test_held_deck_without_a_bias_value_fails(tmp_path):
    devices = noise.flatten(netlist.subcircuits([CELLS]), "Xbuf P Q VREG 0 two")
    nets = noise.block_nets(devices)
    with pytest.raises(MeasureError):
        noise.held_deck(tmp_path, devices, nets, [({"p": 0.2, "q": 0.1}, ["q"], "k0")])


def test_held_deck_senses_each_node_at_each_point(tmp_path):
    devices = noise.flatten(netlist.subcircuits([CELLS]), "Xbuf P Q VREG 0 two")
    nets = noise.block_nets(devices)
    values = {n: 0.2 for n in nets}
    text, files = noise.held_deck(tmp_path, devices, nets, [(values, ["q"], "k0"), (values, ["xbuf.mid", "q"], "k1")])
    assert [(tag, node) for tag, node, _ in files] == [("k0", "q"), ("k1", "xbuf.mid"), ("k1", "q")]
    assert "noise1.onoise_spectrum" in text and "noise5.onoise_spectrum" in text


def test_held_deck_from_a_guess_starts_only_the_free_nets(tmp_path):
    devices = noise.flatten(netlist.subcircuits([CELLS]), "Xbuf P Q VREG 0 two")
    every = noise.block_nets(devices)
    held = [n for n in every if n != "xbuf.mid"]
    values = {n: 0.2 for n in every}
    values["xbuf.mid"] = 0.43
    text, _ = noise.held_deck(tmp_path, devices, held, [(values, ["q"], "k3")], guess=True)
    alias = every.index("xbuf.mid")
    assert [line for line in text.splitlines() if line.startswith(".nodeset")] == [f".nodeset v(h{alias})=0.43"]
    plain, _ = noise.held_deck(tmp_path, devices, held, [(values, ["q"], "k3")])
    assert ".nodeset" not in plain


def test_held_deck_from_a_guess_with_two_points_fails(tmp_path):
    devices = noise.flatten(netlist.subcircuits([CELLS]), "Xbuf P Q VREG 0 two")
    nets = noise.block_nets(devices)
    values = {n: 0.2 for n in nets}
    with pytest.raises(MeasureError):
        noise.held_deck(tmp_path, devices, nets, [(values, ["q"], "k0"), (values, ["q"], "k1")], guess=True)


@pytest.mark.parametrize("density, passes", [(4e-12, True), (2.3e-4, False)])
def test_held_retry_keeps_a_sane_spectrum_and_fails_on_a_false_one(tmp_path, monkeypatch, density, passes):
    devices = noise.flatten(netlist.subcircuits([CELLS]), "Xbuf P Q VREG 0 two")
    nets = noise.block_nets(devices)
    f = noise.sweep_frequencies()

    def run(text, folder, name, minutes):
        for line in text.splitlines():
            if line.startswith("wrdata "):
                write_spectrum(folder / line.split()[1], f, np.full(f.size, density))

    monkeypatch.setattr(noise.ngspice, "run", run)
    point = ({n: 0.2 for n in nets}, ["q"], "k7")
    first = noise.NoiseError("k7_h2.txt: a density of 0.000229 is above 1e-09")
    if passes:
        spectra = noise.held_retry(tmp_path, devices, nets, point, "line", f, first)
        assert list(spectra) == ["q"] and spectra["q"] == pytest.approx(np.full(f.size, 1.6e-23))
    else:
        with pytest.raises(MeasureError, match="retry"):
            noise.held_retry(tmp_path, devices, nets, point, "line", f, first)


STACK = """
.subckt tri A EN Y VDD VSS
Nd X A VDD VDD pmos_rvt nfin=2
Ne Y EN X VDD pmos_lvt nfin=4
Nn Y A VSS VSS nmos_rvt nfin=2
Cw_X X VSS {cwire}
.ends
"""


def test_held_nets_leave_a_stack_node_free():
    devices = noise.flatten(netlist.subcircuits([STACK]), "Xt IN SEL OUT VREG 0 tri")
    assert noise.held_nets(devices, ["in", "sel", "out", "vreg"], ["out"]) == ["in", "vreg", "out", "sel"]
    assert "xt.x" in noise.block_nets(devices)


def test_spectrum_above_any_device_noise_fails(tmp_path):
    f = noise.sweep_frequencies()
    write_spectrum(tmp_path / "s.txt", f, np.full(f.size, 6.5))
    with pytest.raises(MeasureError):
        noise.read_spectrum(tmp_path / "s.txt", f)
    assert noise.read_spectrum(tmp_path / "s.txt", f, limit=10.0)[0] == pytest.approx(6.5 ** 2)
