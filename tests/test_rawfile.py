import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from habqdll import rawfile  # noqa: E402
from habqdll.measure import MeasureError  # noqa: E402

CASES = ROOT / "tests" / "cases"


def write_raw(path, names, rows, points=None, flags="real", tail=b""):
    rows = np.asarray(rows, float)
    header = ["Title: test", "Date: today", "Plotname: Transient Analysis", f"Flags: {flags}",
              f"No. Variables: {len(names)}", f"No. Points: {points if points is not None else rows.shape[0]}",
              "Variables:"] + [f"\t{k}\t{name}\t{'time' if k == 0 else 'voltage'}" for k, name in enumerate(names)]
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + rows.astype("<f8").tobytes() + tail)


def test_binary_file_gives_each_vector_and_names_device_parameters(tmp_path):
    path = tmp_path / "a.raw"
    write_raw(path, ["time", "v(xdut.VREG)", "i(@n.xdut.xldo.npass[ids])"], [[0, 0.45, -1e-3], [1e-12, 0.46, -2e-3]])
    raw = rawfile.read(path)
    assert list(raw) == ["time", "v(xdut.vreg)", "@n.xdut.xldo.npass[ids]"]
    assert list(raw["v(xdut.vreg)"]) == [0.45, 0.46]
    assert list(raw["@n.xdut.xldo.npass[ids]"]) == [-1e-3, -2e-3]


def test_binary_file_followed_by_a_second_plot_reads_the_first(tmp_path):
    path = tmp_path / "a.raw"
    write_raw(path, ["time", "v(a)"], [[0, 1], [1, 2]], tail=b"Title: second plot\n")
    assert list(rawfile.read(path)["v(a)"]) == [1, 2]


def test_ascii_case_file():
    raw = rawfile.read(CASES / "noise_raw_ascii.raw")
    assert list(raw) == ["time", "v(ckout)", "v(xline.xstage1.out)"]
    assert raw["v(xline.xstage1.out)"] == pytest.approx([0.0, 0.22, 0.45])
    assert raw["time"] == pytest.approx([0.0, 1e-12, 2e-12])


def test_short_garbled_or_complex_files_fail(tmp_path):
    path = tmp_path / "a.raw"
    write_raw(path, ["time", "v(a)"], [[0, 1], [1, 2]], points=3)
    with pytest.raises(MeasureError):
        rawfile.read(path)
    write_raw(path, ["time", "v(a)"], [[0, 1], [1, 2]], tail=b"garbage")
    with pytest.raises(MeasureError):
        rawfile.read(path)
    write_raw(path, ["time", "v(a)"], [[0, 1], [1, 2]], flags="complex")
    with pytest.raises(MeasureError):
        rawfile.read(path)
    write_raw(path, ["time", "v(a)"], [[0, 1], [1, np.nan]])
    with pytest.raises(MeasureError):
        rawfile.read(path)
    path.write_text("Title: test\nNo. Variables: 2\n")
    with pytest.raises(MeasureError):
        rawfile.read(path)
    text = (CASES / "noise_raw_ascii.raw").read_text()
    for bad in (text.replace("2.200000000000000e-01", "2.2000x0000000000e-01"), text.replace("\n 2\t", "\n 7\t"),
                text.replace("No. Points: 3", "No. Points: 4"), text.replace("\t1\tv(ckout)", "\t3\tv(ckout)")):
        path.write_text(bad)
        with pytest.raises(MeasureError):
            rawfile.read(path)
    with pytest.raises(MeasureError):
        rawfile.read(tmp_path / "absent.raw")


def test_node_state_takes_the_last_point_of_each_node():
    vectors = {"time": np.array([0.0, 1.0]), "v(vreg)": np.array([0.4, 0.45]), "p2": np.array([0.1, 0.0]),
               "i(vmline)": np.array([1e-3, 2e-3]), "vdd#branch": np.array([0.0, 1.0]),
               "@n.x[ids]": np.array([1.0, 2.0])}
    assert rawfile.node_state(vectors) == {"vreg": 0.45, "p2": 0.0}
    with pytest.raises(MeasureError):
        rawfile.node_state({"time": np.array([0.0])})
