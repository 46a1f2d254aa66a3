#!/usr/bin/env python3
"""Build the logic with Verilator and run the closed-loop cocotb cases; prints the results file."""

import argparse
import os
import sys
from pathlib import Path

TB = Path(__file__).resolve().parent
ROOT = TB.parents[1]
sys.path.insert(0, str(ROOT / "rtl"))

from build import SOURCES, TOP  # noqa: E402

MODULE = "loop_cases"
PARAMS = ROOT / "habqdll" / "params" / "tt.json"

# two make jobs, since the machine is shared with ngspice runs
BUILD_JOBS = 2


def run(folder, params=PARAMS, pattern=None, module=MODULE, environment=None, jobs=BUILD_JOBS):
    """Build into folder/sim_build and run the cases of a test module; returns the path of cocotb's results file.

    The model parameters are checked before the build, so that a missing or garbled file stops
    the run instead of failing every case the same way.
    """
    from cocotb_tools import runner as cocotb_runner

    sys.path.insert(0, str(ROOT))
    from habqdll import model

    params = Path(params).resolve()
    model.Params.load(params)

    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    results = folder / "results.xml"
    figures = folder / "figures.json"
    for stale in (results, figures):
        if stale.exists():
            stale.unlink()

    cocotb_runner.MAX_PARALLEL_BUILD_JOBS = jobs
    simulator = cocotb_runner.get_runner("verilator")
    simulator.build(sources=[ROOT / "rtl" / name for name in SOURCES], hdl_toplevel=TOP,
                    build_dir=folder / "sim_build", always=True,
                    log_file=folder / "build.log")
    path = os.pathsep.join([str(TB), str(ROOT)] + [item for item in [os.environ.get("PYTHONPATH")] if item])
    extra_env = {"HABQDLL_MODEL_PARAMS": str(params), "HABQDLL_RTL_FIGURES": str(figures), "PYTHONPATH": path}
    extra_env.update(environment or {})
    return simulator.test(test_module=module, hdl_toplevel=TOP, test_filter=pattern, test_dir=TB,
                          build_dir=folder / "sim_build", results_xml=str(results), seed=1, extra_env=extra_env,
                          log_file=folder / "sim.log")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("folder")
    parser.add_argument("--params", default=str(PARAMS))
    parser.add_argument("--cases", help="regular expression on the case names")
    options = parser.parse_args()
    print(run(options.folder, options.params, options.cases))
    return 0


if __name__ == "__main__":
    sys.exit(main())
