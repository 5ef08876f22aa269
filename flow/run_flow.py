#!/usr/bin/env python3
# ============================================================================
# run_flow.py
# Stock OpenROAD flow on adc_correct, slack and violations
# ============================================================================

import json
import math
import os
import pathlib
import resource
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
FLOW_DIR = ROOT / "flow"
CONFIG = FLOW_DIR / "config.mk"
REPORT = FLOW_DIR / "report.tcl"

CORNERS = ("slow", "fast")
CHECKS = ("setup_slack", "hold_slack")
NUM_CORES = "2"

# OpenSTA gives 1e30 for a check with no path, so anything this far from the
# 25 ns period means nothing was timed
SLACK_BOUND_NS = 1000.0
STEP_LOG_LINES = 40


class FlowError(Exception):
    pass


# ----------------------------------------------------------------------------
# Report parsing
# ----------------------------------------------------------------------------

def read_text(path, what):
    path = pathlib.Path(path)
    if not path.is_file():
        raise FlowError(f"{what} not found: {path}")
    return path.read_text()


def parse_figures(text):
    """Slack per check and corner, and the antenna count, from report.tcl."""
    slack = {}
    antenna = None
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        try:
            if fields[0] in CHECKS and len(fields) == 3:
                key = (fields[0], fields[1])
                if key in slack:
                    raise FlowError(f"figures line {number}: {fields[0]} at {fields[1]} given twice")
                value = float(fields[2])
                if not math.isfinite(value) or abs(value) > SLACK_BOUND_NS:
                    raise FlowError(f"figures line {number}: {fields[0]} at {fields[1]} is {fields[2]}, so no path was timed")
                slack[key] = value
                continue
            if fields[0] == "antenna_nets" and len(fields) == 2:
                antenna = int(fields[1])
                continue
        except ValueError:
            pass
        raise FlowError(f"figures line {number} can't be read: {line!r}")

    missing = [f"{check} at {corner}" for check in CHECKS for corner in CORNERS
               if (check, corner) not in slack]
    if missing:
        raise FlowError("figures lack " + ", ".join(missing))
    unknown = sorted({corner for _, corner in slack} - set(CORNERS))
    if unknown:
        raise FlowError("figures name unknown corners: " + ", ".join(unknown))
    if antenna is None:
        raise FlowError("figures lack the antenna count")
    return slack, antenna


def worst_slack(slack, check):
    """Worst slack of one check over the corners, and the corner that gives it."""
    corner = min(CORNERS, key=lambda name: slack[(check, name)])
    return slack[(check, corner)], corner


def route_drc_errors(text):
    """Violations left by the detailed router, from its stage metrics."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowError(f"route metrics can't be read: {error}") from None
    value = metrics.get("detailedroute__route__drc_errors") if isinstance(metrics, dict) else None
    if not isinstance(value, int) or isinstance(value, bool) or value < 0:
        raise FlowError("route metrics lack a DRC count")
    return value


def constraint_warnings(text):
    """Lines of the constraint check; any line is a gap in the constraints."""
    return [line for line in text.splitlines() if line.strip()]


# ----------------------------------------------------------------------------
# Flow steps
# ----------------------------------------------------------------------------

def run_step(command, log_path, environment):
    with open(log_path, "w") as log:
        result = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT, env=environment)
    if result.returncode != 0:
        lines = pathlib.Path(log_path).read_text(errors="replace").splitlines()
        print("\n".join(lines[-STEP_LOG_LINES:]), file=sys.stderr)
        raise FlowError(f"{command[0]} exited with {result.returncode}, log in {log_path}")


def work_folder():
    run_dir = os.environ.get("SIGNOFF_DIR")
    if not run_dir:
        raise FlowError("SIGNOFF_DIR is not set")
    work = pathlib.Path(run_dir).resolve() / "orfs"
    flow_home = pathlib.Path(os.environ["FLOW_HOME"]).resolve()
    # signoff run puts its run folders under build/, which holds no source
    if work == flow_home or flow_home in work.parents:
        raise FlowError(f"work folder {work} lies inside {flow_home}")
    if ROOT in work.parents and (ROOT / "build") not in work.parents:
        raise FlowError(f"work folder {work} lies inside {ROOT} but outside its build folder")
    return work


def check_tools():
    for tool in ("make", "yosys", "openroad", "klayout"):
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} is not on PATH")


def main():
    if not os.environ.get("FLOW_HOME"):
        raise FlowError("FLOW_HOME is not set")
    work = work_folder()
    check_tools()

    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)

    environment = dict(os.environ, NUM_CORES=NUM_CORES)
    make = ["make", "-C", os.environ["FLOW_HOME"], f"DESIGN_CONFIG={CONFIG}",
            f"WORK_HOME={work}", f"NUM_CORES={NUM_CORES}"]

    # Synthesis to the final report
    run_step(make + ["finish"], work / "flow.log", environment)

    # Timing and antennas of the routed block
    figures_file = work / "figures.txt"
    constraints_file = work / "constraints.txt"
    report = make + [f"FIGURES_FILE={figures_file}", f"CONSTRAINTS_FILE={constraints_file}",
                     f"RUN_SCRIPT={REPORT}", "run"]
    run_step(report, work / "report.log", environment)

    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"flow CPU time {cpu.ru_utime + cpu.ru_stime:.1f} s on {NUM_CORES} threads")

    gaps = constraint_warnings(read_text(constraints_file, "constraint check"))
    if gaps:
        print("\n".join(gaps), file=sys.stderr)
        raise FlowError("the constraint check found unconstrained or unclocked paths")

    slack, antenna = parse_figures(read_text(figures_file, "slack figures"))
    route_metrics = work / "logs" / "ihp-sg13g2" / "adc_correct" / "base" / "5_2_route.json"
    drc = route_drc_errors(read_text(route_metrics, "route metrics"))

    for check in CHECKS:
        for corner in CORNERS:
            print(f"{check} at {corner}: {slack[(check, corner)]:.3f} ns")
    print(f"route DRC errors {drc}, antenna nets {antenna}")

    setup, _ = worst_slack(slack, "setup_slack")
    hold, _ = worst_slack(slack, "hold_slack")
    print(f"setup_slack_ns = {setup:.3f}")
    print(f"hold_slack_ns = {hold:.3f}")
    print(f"violations = {drc + antenna}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"run_flow: {error}", file=sys.stderr)
        sys.exit(1)
