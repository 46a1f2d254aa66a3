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
