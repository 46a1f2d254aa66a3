import json
import sys
from pathlib import Path

import numpy as np
import pytest
from PIL import Image

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import timing_diagrams as diagrams  # noqa: E402

CASES = ROOT / "tests" / "cases"
COLD_START = ["reset", "regulator up", "offset trim", "band search", "acquire", "swap trim", "acquire",
              "half-line trim", "duty trim", "acquire", "harmonic check", "track"]


def short_trace():
    return json.loads((CASES / "timing_trace_short.json").read_text())


def write(tmp_path, trace):
    path = tmp_path / "trace.json"
    path.write_text(json.dumps(trace))
    return path


# the RTL run

def test_startup_trace_goes_from_reset_to_lock_through_every_step(tmp_path):
    traces, passed = diagrams.run_cases(tmp_path, ["startup"])
    assert passed == ["startup"]
    trace = diagrams.read_trace(traces / "startup.json")
    assert diagrams.state_sequence(trace) == COLD_START

    signals = trace["signals"]
    release = signals["rst_n"].index(1)
    assert signals["state"][release:].count(0) == 8192
    locked = [index for index, lock in enumerate(signals["lock"]) if lock]
    assert locked and all(signals["state"][index] == 8 for index in locked)
    assert signals["lock"][-1] == 1 and not any(signals["error"])

    out = tmp_path / "startup.png"
    diagrams.draw(trace, out, "startup")
    image = Image.open(out)
    assert image.size == (900, 400)
    assert image.info["Software"] == diagrams.GENERATOR
    assert image.info["Source"] == diagrams.RUN.format(case="startup", plant="habqdll/params/tt.json")


def test_committed_diagrams_name_their_generator_and_run():
    for name in diagrams.FIGURES:
        image = Image.open(ROOT / "doc" / "timing" / f"{name}.png")
        assert image.size[0] <= 900 and image.size[1] <= 400
        assert image.info["Software"] == diagrams.GENERATOR
        assert image.info["Source"] == diagrams.RUN.format(case=name, plant="habqdll/params/tt.json")


# traces

def test_an_unknown_case_fails(tmp_path):
    with pytest.raises(diagrams.TraceError):
        diagrams.run_cases(tmp_path, ["nocase"])


def test_short_trace_reads_back():
    trace = diagrams.read_trace(CASES / "timing_trace_short.json")
    assert trace["updates"] == 14
    assert diagrams.state_sequence(trace) == ["reset", "regulator up", "offset trim", "band search", "acquire",
                                              "harmonic check", "track"]


def test_missing_trace_fails(tmp_path):
    with pytest.raises(diagrams.TraceError):
        diagrams.read_trace(tmp_path / "startup.json")


def test_garbled_trace_fails():
    with pytest.raises(diagrams.TraceError):
        diagrams.read_trace(CASES / "timing_trace_garbled.json")


@pytest.mark.parametrize("change", [
    lambda trace: trace["signals"].pop("lock"),
    lambda trace: trace["signals"]["code"].pop(),
    lambda trace: trace["signals"]["state"].__setitem__(5, 10),
    lambda trace: trace["signals"]["code"].__setitem__(5, 128),
    lambda trace: trace["signals"]["lock"].__setitem__(5, "1"),
    lambda trace: trace["signals"]["rst_n"].__setitem__(0, 1),
    lambda trace: trace.__setitem__("updates", 15),
    lambda trace: trace.__setitem__("view", [2, 15]),
    lambda trace: trace.__setitem__("marks", [{"index": 14, "text": "late"}]),
    lambda trace: trace.pop("case"),
    lambda trace: trace.pop("plant"),
], ids=["no lock", "short code", "state 10", "code 128", "text value", "no reset", "count", "view", "mark",
        "no case", "no plant"])
def test_a_broken_trace_fails(tmp_path, change):
    trace = short_trace()
    change(trace)
    with pytest.raises(diagrams.TraceError):
        diagrams.read_trace(write(tmp_path, trace))


def test_a_state_held_through_reset_release_is_one_entry():
    trace = short_trace()
    trace["signals"]["state"][4:6] = [0, 0]
    assert diagrams.state_sequence(trace)[:3] == ["reset", "regulator up", "band search"]


# helpers

def test_segments_known_answer():
    assert diagrams.segments([3, 3, 4, 3, 3, 3]) == [(0, 2, 3), (2, 3, 4), (3, 6, 3)]
    assert diagrams.segments([]) == []


def test_decision_rate_known_answer():
    rate = diagrams.decision_rate([1, 1, 0, 0, 1, 0, 1, 1], width=4)
    assert np.allclose(rate, [1, 1, 2 / 3, 0.5, 0.5, 0.25, 0.5, 0.75])
    assert np.allclose(diagrams.decision_rate([0, 1] * 8)[7:], 0.5)


def test_decision_rate_without_decisions_fails():
    with pytest.raises(diagrams.TraceError):
        diagrams.decision_rate([])


def test_axis_squeezes_only_its_span():
    axis = diagrams.Axis((10, 110), width=20)
    assert np.allclose(axis([0, 10, 60, 110, 210]), [0, 10, 20, 30, 130])
    assert np.allclose(diagrams.Axis()([0, 60]), [0, 60])


def test_axis_rejects_a_span_narrower_than_its_width():
    with pytest.raises(diagrams.TraceError):
        diagrams.Axis((10, 20), width=20)


def test_regulator_cut_keeps_eight_updates_at_either_end():
    trace = short_trace()
    assert diagrams.regulator_cut(trace) is None
    signals = trace["signals"]
    for name in signals:
        signals[name][3:3] = [signals[name][3]] * 100
    assert diagrams.regulator_cut(trace) == (2 + 8, 104 - 8)


def test_tick_positions_skip_the_squeezed_span():
    assert diagrams.tick_positions(0, 100) == list(range(0, 101, 10))
    assert diagrams.tick_positions(-4, 2820, (8, 2040)) == [0, 2040] + list(range(2100, 2801, 100))
