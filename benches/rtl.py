#!/usr/bin/env python3
"""The logic under Verilator with the loop model closed around it: cases passed and failed."""

import json
import math
import os
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "rtl" / "tb"))

from habqdll.ngspice import workdir  # noqa: E402

PARAMS = ROOT / "habqdll" / "params" / "tt.json"
FIXED_PLANT = ("The loop is closed around a fixed plant, the committed tt fit of the model. Sign-off runs each "
               "bench on its own, so this bench cannot read the model bench's fit of the same run. "
               "benches/model.py --check compares the committed fit with fresh DAC and reference runs.")


class ResultsError(RuntimeError):
    pass


def read_results(path):
    """(passed, failed) case names from cocotb's results file; a skipped or errored case counts as failed."""
    path = Path(path)
    if not path.is_file():
        raise ResultsError(f"no results file at {path}")
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise ResultsError(f"{path} is garbled: {error}") from None
    if root.tag not in ("testsuites", "testsuite"):
        raise ResultsError(f"{path} holds no test suites")
    passed, failed = [], []
    for case in root.iter("testcase"):
        name = case.get("name")
        if not name:
            raise ResultsError(f"{path} has a case without a name")
        outcome = [child.tag for child in case if child.tag in ("failure", "error", "skipped")]
        (failed if outcome else passed).append(name)
    if not passed and not failed:
        raise ResultsError(f"{path} lists no cases")
    duplicates = sorted({name for name in passed + failed if (passed + failed).count(name) > 1})
    if duplicates:
        raise ResultsError(f"{path} lists {', '.join(duplicates)} more than once")
    return passed, failed


def read_figures(path):
    """Figures the cases recorded, if any; a garbled file or a value that is not finite fails."""
    path = Path(path)
    if not path.exists():
        return {}
    try:
        values = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ResultsError(f"{path} is garbled: {error}") from None
    if not isinstance(values, dict):
        raise ResultsError(f"{path} holds no figures")
    for name, value in values.items():
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ResultsError(f"figure {name} = {value!r} is not a finite number")
    return values


def main(argv):
    # --case NAME runs one case and fails when it fails, as a fault's own test
    case = argv[argv.index("--case") + 1] if "--case" in argv[:-1] else None
    folder = workdir("rtl" if case is None else f"rtl_{case}")
    named = os.environ.get("HABQDLL_MODEL_PARAMS")
    params = Path(named) if named else PARAMS
    if named:
        print(f"model parameters: {params} (HABQDLL_MODEL_PARAMS)", file=sys.stderr)
    else:
        print(f"model parameters: {params}", file=sys.stderr)
        print(FIXED_PLANT, file=sys.stderr)
    try:
        import runner
        results = runner.run(folder, params, case)
        passed, failed = read_results(results)
        figures = read_figures(folder / "figures.json")
    except SystemExit as error:
        print(f"rtl bench failed: the simulation exited with {error.code}", file=sys.stderr)
        return 1
    except Exception as error:
        print(f"rtl bench failed: {type(error).__name__}: {error}", file=sys.stderr)
        return 1

    for name in failed:
        print(f"listed miss: {name}", file=sys.stderr)
    for name, value in sorted(figures.items()):
        print(f"{name} = {value:.6g}")
    print(f"passed = {len(passed)}")
    print(f"failed = {len(failed)}")
    print(f"cases = {len(passed) + len(failed)}")
    if case is not None:
        if failed or not passed:
            print(f"case {case} failed")
            return 1
        print(f"case {case} passed")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
