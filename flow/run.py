#!/usr/bin/env python3
"""The logic through the stock OpenROAD flow on asap7: slack at both corners, violations, power, area."""

import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
WORK = ROOT / "build" / "flow"
DESIGN = "habqdll_logic"
SIGNOFF_SDC = Path("/opt/signoff/sdc.tcl")
THREADS = 2
POWER_PERIOD_PS = 5000
CORNER_LIBS = {"slow": "WC_NLDM_LIB_FILES", "fast": "BC_NLDM_LIB_FILES", "typical": "TC_NLDM_LIB_FILES"}


class FlowError(RuntimeError):
    pass


def flow_home():
    home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    if not (home / "Makefile").is_file() or not (home / "platforms" / "asap7").is_dir():
        raise FlowError(f"no OpenROAD flow with the asap7 platform at {home} (set FLOW_HOME)")
    return home


def check_tools():
    for tool in ("openroad", "yosys", "make"):
        if shutil.which(tool) is None:
            raise FlowError(f"missing tool: {tool}")
    # the SDC sources the port-budget procedures of the sign-off install
    if not SIGNOFF_SDC.is_file():
        raise FlowError(f"missing {SIGNOFF_SDC}, which the SDC sources")


def make_args(home):
    return ["make", "-C", str(home), f"DESIGN_CONFIG={FLOW / 'config.mk'}", f"WORK_HOME={WORK}",
            f"HABQDLL_ROOT={ROOT}", f"NUM_CORES={THREADS}"]


def run(command, log, env=None):
    with open(log, "w") as out:
        done = subprocess.run(command, stdout=out, stderr=subprocess.STDOUT, env=env)
    if done.returncode != 0:
        tail = "".join(Path(log).read_text(errors="replace").splitlines(keepends=True)[-20:])
        raise FlowError(f"{' '.join(map(str, command[:3]))} ... exited with {done.returncode}, see {log}\n{tail}")


def variable(home, name):
    """A variable of the flow as the Makefile resolves it for this design."""
    done = subprocess.run(make_args(home) + [f"print-{name}"], capture_output=True, text=True)
    if done.returncode != 0:
        raise FlowError(f"the flow could not resolve {name}: {done.stderr.strip()[-400:]}")
    found = re.search(rf"^{name}:\s*(.*)$", done.stdout, re.M)
    if not found or not found.group(1).split():
        raise FlowError(f"the flow gives no value for {name}")
    return found.group(1).split()


# report parsers

def _text(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"missing report {path}")
    return path.read_text(errors="replace")


def _number(text, path):
    try:
        value = float(text)
    except ValueError:
        raise FlowError(f"{path}: {text!r} is not a number") from None
    if value != value or value in (float("inf"), float("-inf")):
        raise FlowError(f"{path}: {text!r} is not a finite number")
    return value


def worst_slack_ps(path):
    """(setup, hold) worst slack in ps from report_worst_slack -max and -min."""
    text = _text(path)
    found = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        match = re.fullmatch(r"worst slack (max|min) (\S+)", line.strip())
        if not match:
            raise FlowError(f"{path}: unexpected line {line!r}")
        if match.group(1) in found:
            raise FlowError(f"{path}: worst slack {match.group(1)} given twice")
        found[match.group(1)] = _number(match.group(2), path)
    if set(found) != {"max", "min"}:
        raise FlowError(f"{path}: needs both worst slack max and min, found {sorted(found)}")
    return found["max"], found["min"]


def corner_slack_ns(path):
    """The worse of setup and hold at one corner, in ns."""
    return min(worst_slack_ps(path)) / 1000


def route_violations(log, drc_report):
    """(DRC violations, antenna nets) after detailed routing, from the route log and the router's report."""
    text = _text(log)
    done = text.rfind("[INFO DRT-0198] Complete detail routing.")
    if done < 0:
        raise FlowError(f"{log}: detailed routing did not complete")
    counts = re.findall(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*$", text[:done], re.M)
    if not counts:
        raise FlowError(f"{log}: no violation count before the end of detailed routing")
    antenna = re.findall(r"^\[INFO ANT-0002\] Found (\d+) net violations\.\s*$", text[done:], re.M)
    if not antenna:
        raise FlowError(f"{log}: no antenna check after detailed routing")
    drc = int(counts[-1])
    entries = len(re.findall(r"^\s*violation type:", _text(drc_report), re.M))
    if entries != drc:
        raise FlowError(f"{drc_report} lists {entries} violations where the route log counts {drc}")
    return drc, int(antenna[-1])


def total_power_w(path):
    """Total power in W from the Total row of report_power."""
    text = _text(path)
    if not re.search(r"^\s+Power\s+Power\s+Power\s+Power \(Watts\)\s*$", text, re.M):
        raise FlowError(f"{path}: no power table in watts")
    rows = [line.split() for line in text.splitlines() if line.split()[:1] == ["Total"]]
    if len(rows) != 1:
        raise FlowError(f"{path}: needs exactly one Total row, found {len(rows)}")
    row = rows[0]
    if len(row) != 6 or not row[5].endswith("%"):
        raise FlowError(f"{path}: garbled Total row {' '.join(row)!r}")
    internal, switching, leakage, total = (_number(value, path) for value in row[1:5])
    if min(internal, switching, leakage, total) < 0 or abs(internal + switching + leakage - total) > 0.01 * total:
        raise FlowError(f"{path}: Total row {' '.join(row)!r} does not add up")
    return total


def drc_violations(path):
    """Items of KLayout's report database from the platform's DRC deck."""
    import xml.etree.ElementTree as ElementTree
    try:
        root = ElementTree.parse(path).getroot()
    except (OSError, ElementTree.ParseError) as error:
        raise FlowError(f"{path}: no DRC report ({error})")
    items = root.find("items")
    if root.tag != "report-database" or items is None:
        raise FlowError(f"{path}: not a KLayout report database")
    return len(items.findall("item"))


def cell_report(path):
    """(cells, area in um2) of the logic's standard cells."""
    text = _text(path)
    found = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        match = re.fullmatch(r"(cells|area_um2) (\S+)", line.strip())
        if not match or match.group(1) in found:
            raise FlowError(f"{path}: unexpected line {line!r}")
        found[match.group(1)] = _number(match.group(2), path)
    if set(found) != {"cells", "area_um2"} or found["cells"] <= 0 or found["area_um2"] <= 0:
        raise FlowError(f"{path}: needs a positive cell count and area")
    return int(found["cells"]), found["area_um2"]


def unconstrained(path):
    """check_setup must find nothing: no unclocked register, unconstrained endpoint or loop."""
    text = _text(path)
    lines = [line for line in text.splitlines() if line.strip()]
    if lines:
        raise FlowError(f"{path}: check_setup reports {lines[0]!r}")


# runs

def report(home, corner, task, results, reports, extra=None):
    env = dict(os.environ, HABQDLL_FLOW_RESULTS=str(results), HABQDLL_FLOW_REPORTS=str(reports),
               HABQDLL_FLOW_CORNER=corner, HABQDLL_FLOW_TASK=task, HABQDLL_SDC=str(FLOW / "constraint.sdc"),
               HABQDLL_FLOW_LIBS=" ".join(variable(home, CORNER_LIBS[corner])), **(extra or {}))
    run(["openroad", "-exit", "-no_init", "-no_splash", "-threads", str(THREADS), str(FLOW / "report.tcl")],
        WORK / f"report_{task}_{corner}.log", env)


def main(argv):
    home = flow_home()
    check_tools()

    # --reports times the layout already in build/flow again
    if "--reports" not in argv:
        if WORK.exists():
            shutil.rmtree(WORK)
        WORK.mkdir(parents=True)
        run(make_args(home) + ["finish"], WORK / "flow.log")
    results = WORK / "results" / "asap7" / DESIGN / "base"
    reports = WORK / "reports" / "asap7" / DESIGN / "base"
    for name in ("check_*.rpt", "slack_*.rpt", "power_*.rpt", "cells.rpt"):
        for stale in reports.glob(name):
            stale.unlink()

    slack = {}
    for corner in ("slow", "fast"):
        report(home, corner, "timing", results, reports)
        unconstrained(reports / f"check_{corner}.rpt")
        slack[corner] = corner_slack_ns(reports / f"slack_{corner}.rpt")
    report(home, "typical", "power", results, reports, {"HABQDLL_CKDIV_PS": str(POWER_PERIOD_PS)})

    logs = WORK / "logs" / "asap7" / DESIGN / "base"
    violations = sum(route_violations(logs / "5_2_route.log", reports / "5_route_drc.rpt"))
    power = total_power_w(reports / "power_typical.rpt")
    cells, area = cell_report(reports / "cells.rpt")

    # the platform's KLayout deck takes longer than the flow itself, so it runs only when asked
    drc = None
    if "--drc" in argv:
        database = reports / "6_drc.lyrdb"
        database.unlink(missing_ok=True)
        run(make_args(home) + ["drc"], WORK / "drc.log")
        drc = drc_violations(database)

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"slack_slow_ns = {slack['slow']:.4f}")
    print(f"slack_fast_ns = {slack['fast']:.4f}")
    print(f"violations = {violations}")
    print(f"power_mw = {power * 1000:.5f}")
    print(f"area_um2 = {area:.2f}")
    print(f"cells = {cells}")
    if drc is not None:
        print(f"drc_violations = {drc}")
    print(f"cpu_total_s = {usage.ru_utime + usage.ru_stime:.1f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
