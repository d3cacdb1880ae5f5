#!/usr/bin/env python3
"""adc_ctrl through the stock ORFS flow, as sign-off figures."""

import os
import shutil
import subprocess
import sys
from pathlib import Path

import flow_reports

PLATFORM = "ihp-sg13g2"
DESIGN = "adc_ctrl"
CORNERS = ("slow", "fast")


class FlowError(Exception):
    pass


def flow_environment(root, folder):
    home = os.environ.get("FLOW_HOME")
    if not home or not Path(home, "Makefile").is_file():
        raise FlowError("FLOW_HOME does not point to the ORFS flow")
    if not os.environ.get("PDK_ROOT"):
        raise FlowError("PDK_ROOT is not set")
    environment = {key: value for key, value in os.environ.items()
                   if key not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    environment.update(NUM_CORES="1", WORK_HOME=str(folder),
                       DESIGN_CONFIG=str(root / "flow" / DESIGN / "config.mk"))
    return Path(home), environment


def run_flow(root, folder):
    home, environment = flow_environment(root, folder)

    # Clear an earlier run, since make would keep its results
    for area in ("logs", "objects", "reports", "results"):
        shutil.rmtree(folder / area / PLATFORM / DESIGN, ignore_errors=True)

    # Run every stage to the final report
    log = folder / "flow.log"
    print(f"logic_flow: running ORFS in {folder}, log in {log}", file=sys.stderr)
    with open(log, "w") as handle:
        done = subprocess.run(["make", "-f", str(home / "Makefile"), "finish"], cwd=folder,
                              env=environment, stdout=handle, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise FlowError(f"the flow exited with {done.returncode}, see {log}")


def figures(folder):
    reports = folder / "reports" / PLATFORM / DESIGN / "base"
    logs = folder / "logs" / PLATFORM / DESIGN / "base"
    drc, antenna = flow_reports.route_violations(logs / "5_2_route.log")
    print(f"logic_flow: {drc} routing violations, {antenna} antenna nets", file=sys.stderr)
    values = {"route_violations": drc + antenna}
    for corner in CORNERS:
        setup, hold = flow_reports.worst_slacks(reports / f"6_corner_{corner}.rpt", corner)
        values[f"setup_slack_{corner}_ns"] = setup
        values[f"hold_slack_{corner}_ns"] = hold

    # Search must move only after clk has risen at the strobe gate
    for corner in CORNERS:
        search, clock = flow_reports.strobe_gate_arrivals(reports / f"6_strobe_gate_{corner}.rpt", corner)
        print(f"logic_flow: {corner} strobe gate, clk rises by {clock:.3f} ns and search moves from {search:.3f} ns",
              file=sys.stderr)
        values[f"strobe_gate_margin_{corner}_ns"] = round(search - clock, 3)
    return values


def main():
    root = Path.cwd()
    folder = Path(os.environ.get("SIGNOFF_DIR", root / "build" / "flow")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    run_flow(root, folder)
    for name, value in figures(folder).items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, flow_reports.ReportError, OSError) as error:
        print(f"logic_flow: {error}", file=sys.stderr)
        sys.exit(1)
