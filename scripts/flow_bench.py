"""Controller flow bench"""

import math
import os
import re
import subprocess
import sys

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
FLOW = os.path.join(ROOT, "flow")
CONFIG = os.path.join(FLOW, "config.mk")
SDC = os.path.join(FLOW, "ns_ctrl.sdc")
TIMING_TCL = os.path.join(FLOW, "time_corner.tcl")
PLATFORM = "ihp-sg13g2"
DESIGN = "ns_ctrl"
NUM_CORES = 2
LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
CORNER_KEYS = ("setup_slack_ns", "hold_slack_ns", "cells", "antenna_violations")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
DRC_ENTRY = re.compile(r"^\s*violation type:", re.MULTILINE)
DRC_TOTAL = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")


class BenchError(Exception):
    pass


def parse_corner_report(text):
    """Slacks, cell count and antenna violations from one corner's report of time_corner.tcl."""
    values = {}
    for line in text.splitlines():
        fields = line.split()
        if len(fields) != 2 or fields[0] not in CORNER_KEYS:
            continue
        if fields[0] in values:
            raise BenchError(f"{fields[0]} is given twice")
        if not re.fullmatch(NUMBER, fields[1]):
            raise BenchError(f"unreadable value in '{line.strip()}'")
        value = float(fields[1])
        if not math.isfinite(value) or abs(value) > 1e6:
            raise BenchError(f"no constrained path behind '{line.strip()}'")
        values[fields[0]] = value
    missing = [key for key in CORNER_KEYS if key not in values]
    if missing:
        raise BenchError(f"the corner report lacks {', '.join(missing)}")
    for key in ("cells", "antenna_violations"):
        if values[key] != int(values[key]) or values[key] < 0:
            raise BenchError(f"{key} is not a count: {values[key]}")
        values[key] = int(values[key])
    if values["cells"] == 0:
        raise BenchError("the routed design has no cells")
    return values


def count_route_violations(report_text, log_text):
    """Violations left by the detailed router, counted in its report and checked against its log."""
    totals = DRC_TOTAL.findall(log_text)
    if not totals:
        raise BenchError("the detailed route log gives no violation count")
    entries = len(DRC_ENTRY.findall(report_text))
    if entries != int(totals[-1]):
        raise BenchError(f"the DRC report lists {entries} violations, the route log {totals[-1]}")
    return entries


def combine_corners(corners):
    """The worse slack of the corners, the cell count and the antenna violations."""
    if set(corners) != set(LIBERTY):
        raise BenchError(f"corners {sorted(corners)} instead of {sorted(LIBERTY)}")
    cells = {values["cells"] for values in corners.values()}
    if len(cells) != 1:
        raise BenchError(f"the corners count different cells: {sorted(cells)}")
    return {
        "setup_slack_ns": min(values["setup_slack_ns"] for values in corners.values()),
        "hold_slack_ns": min(values["hold_slack_ns"] for values in corners.values()),
        "cells": cells.pop(),
        "antenna_violations": max(values["antenna_violations"] for values in corners.values()),
    }


def read_text(path):
    if not os.path.isfile(path):
        raise BenchError(f"missing {path}")
    with open(path) as handle:
        return handle.read()


def run_logged(command, log_path, environment=None):
    print("running", " ".join(command), flush=True)
    with open(log_path, "w") as log:
        result = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT, cwd=ROOT,
                                env=environment)
    if result.returncode != 0:
        raise BenchError(f"{command[0]} exited with {result.returncode}, see {log_path}")


def run_flow(work):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise BenchError("FLOW_HOME is not set")
    command = ["make", "-f", os.path.join(flow_home, "Makefile"), f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={work}", f"NUM_CORES={NUM_CORES}", "finish"]
    run_logged(command, os.path.join(work, "flow.log"))


def time_corner(work, corner, results):
    platform = os.path.join(os.environ["FLOW_HOME"], "platforms", PLATFORM)
    report = os.path.join(work, f"timing_{corner}.rpt")
    if os.path.exists(report):
        os.remove(report)
    environment = dict(os.environ,
                       NS_ODB=os.path.join(results, "6_final.odb"),
                       NS_SPEF=os.path.join(results, "6_final.spef"),
                       NS_LIBERTY=os.path.join(platform, "lib", LIBERTY[corner]),
                       NS_SDC=SDC,
                       NS_REPORT=report)
    run_logged(["openroad", "-no_init", "-exit", TIMING_TCL],
               os.path.join(work, f"timing_{corner}.log"), environment)
    return parse_corner_report(read_text(report))


def main():
    work = os.path.abspath(os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "flow"))
    os.makedirs(work, exist_ok=True)
    results = os.path.join(work, "results", PLATFORM, DESIGN, "base")
    reports = os.path.join(work, "reports", PLATFORM, DESIGN, "base")
    logs = os.path.join(work, "logs", PLATFORM, DESIGN, "base")

    try:
        # Run the stock flow to the final design
        run_flow(work)

        # Time each Liberty corner on its own
        corners = {}
        for corner in LIBERTY:
            corners[corner] = time_corner(work, corner, results)
            print(f"{corner}_setup_slack_ns = {corners[corner]['setup_slack_ns']:.4f}")
            print(f"{corner}_hold_slack_ns = {corners[corner]['hold_slack_ns']:.4f}")
        combined = combine_corners(corners)

        # Count what the router and the antenna check left
        route = count_route_violations(read_text(os.path.join(reports, "5_route_drc.rpt")),
                                       read_text(os.path.join(logs, "5_2_route.log")))
    except BenchError as error:
        print(f"flow bench: {error}", file=sys.stderr)
        return 1

    print(f"route_violations = {route}")
    print(f"antenna_violations = {combined['antenna_violations']}")
    print(f"cells = {combined['cells']}")
    print(f"setup_slack_ns = {combined['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {combined['hold_slack_ns']:.4f}")
    print(f"violations = {route + combined['antenna_violations']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
