import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases/area"
sys.path.insert(0, str(ROOT / "scripts"))

import area  # noqa: E402


def run(*arguments):
    return subprocess.run([sys.executable, str(ROOT / "scripts/area.py"), *map(str, arguments)],
                          capture_output=True, text=True)


def test_tiny_netlist_gives_known_area():
    result = run(CASES / "tiny.sp", "--top", "top")
    assert result.returncode == 0, result.stderr
    # 12 fins, 10 pF of MOS and 4 fF of metal capacitor; the wire load is no device
    fins = 12 * 0.027 * 0.108 * 3
    expected = fins + 10e-12 / 10e-15 + 4e-15 / 2e-15
    assert f"area_um2 = {expected:.1f}" in result.stdout


def test_subcircuit_instanced_twice_counts_twice():
    rows = area.blocks(area.parse([CASES / "tiny.sp"]), "top")
    by_instance = {instance: total for instance, _, total in rows}
    assert by_instance["x1"]["fins"] == 6 and by_instance["x2"]["fins"] == 6
    assert by_instance["x1"]["metal_cap"] == pytest.approx(2e-15)
    assert by_instance["top"]["mos_cap"] == pytest.approx(10e-12)
    assert by_instance["top"]["resistance"] == pytest.approx(1e3)
    assert sum(total["devices"] for total in by_instance.values()) == 4


@pytest.mark.parametrize("case", ["garbled.sp", "nfin_missing.sp"])
def test_garbled_device_line_fails(case):
    result = run(CASES / case, "--top", "top")
    assert result.returncode != 0
    assert "device" in result.stderr


def test_unknown_subcircuit_fails(tmp_path):
    netlist = tmp_path / "unknown.sp"
    netlist.write_text(".subckt top A VSS\nx1 A VSS missing\n.ends\n")
    assert run(netlist, "--top", "top").returncode != 0


def test_values_with_suffixes():
    assert area.element_value("{36f*cfac}", "test") == pytest.approx(36e-15)
    assert area.element_value("{4.4k*rfac}", "test") == pytest.approx(4.4e3)
    assert area.element_value("{219a*cfac}", "test") == pytest.approx(219e-18)
    with pytest.raises(area.NetlistError):
        area.element_value("{2*cwire}", "test")


def test_project_netlists_parse():
    result = run()
    assert result.returncode == 0, result.stderr
    assert "xline" in result.stdout and "area_um2 = " in result.stdout
