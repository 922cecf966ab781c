#!/usr/bin/env python3
import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "flow/th_cal"
CORNERS = ("slow", "fast")
SLACK = re.compile(r"slack (setup|hold) (\S+) (\S+)")
NO_PATH = 1e20  # OpenSTA gives about 1e30 where nothing is timed


class FlowError(Exception):
    pass


def worst_slacks(text):
    slacks = {}
    for line in text.splitlines():
        match = SLACK.fullmatch(line.strip())
        if not match:
            continue
        check, corner, value = match.groups()
        try:
            number = float(value)
        except ValueError:
            raise FlowError(f"{check} slack at {corner} is not a number: {value}") from None
        if not math.isfinite(number) or abs(number) >= NO_PATH:
            raise FlowError(f"{check} slack at {corner} is {value}, so no path was timed")
        slacks[check, corner] = number
    figures = {}
    for check in ("setup", "hold"):
        missing = [corner for corner in CORNERS if (check, corner) not in slacks]
        if missing:
            raise FlowError(f"no {check} slack at {', '.join(missing)}")
        figures[f"{check}_slack_ns"] = min(slacks[check, corner] for corner in CORNERS)
    return figures


def route_violations(text):
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowError(f"detailed route metrics unreadable: {error}") from None
    count = metrics.get("detailedroute__route__drc_errors") if isinstance(metrics, dict) else None
    if not isinstance(count, int) or isinstance(count, bool) or count < 0:
        raise FlowError(f"no violation count in the detailed route metrics: {count!r}")
    return count


def read_figures(slack_log, route_metrics):
    try:
        figures = worst_slacks(Path(slack_log).read_text())
        figures["route_violations"] = route_violations(Path(route_metrics).read_text())
    except OSError as error:
        raise FlowError(f"report missing: {error}") from None
    return figures


def make(makefile, work, targets, log=None):
    command = ["make", "-C", str(work), "-f", str(makefile), f"FLOW_HOME={makefile.parent}",
               f"DESIGN_CONFIG={DESIGN / 'config.mk'}", f"WORK_HOME={work}", "NUM_CORES=2", *targets]
    result = subprocess.run(command, stdout=log or subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    if result.returncode:
        where = log.name if log else result.stdout[-2000:]
        raise FlowError(f"make {' '.join(targets)} failed: {where}")
    return result.stdout


def flow_variables(makefile, work, names):
    values = {}
    for line in make(makefile, work, [f"print-{name}" for name in names]).splitlines():
        name, colon, value = line.partition(": ")
        if colon and name in names:
            values[name] = value.strip()
    missing = [name for name in names if not values.get(name)]
    if missing:
        raise FlowError(f"the flow does not set {', '.join(missing)}")
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run th_cal through the kit's OpenROAD flow and print the routed design's worst slack and route violations.")
    parser.add_argument("--makefile", type=Path, default=Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")) / "Makefile")
    parser.add_argument("--openroad", default="openroad")
    args = parser.parse_args(argv)
    try:
        # Stale results must never be read, so the run folder starts empty.
        work = Path(os.environ["SIGNOFF_DIR"]) / "orfs" if os.environ.get("SIGNOFF_DIR") else ROOT / "build/flow"
        if work.exists():
            shutil.rmtree(work)
        work.mkdir(parents=True)

        # FLOW
        # make runs in the run folder, because the final report leaves files in its working folder.
        with open(work / "flow.log", "w") as log:
            make(args.makefile, work, ["finish"], log)

        # TIMING AT BOTH CORNERS
        names = ["CORNERS", "RESULTS_DIR", "LOG_DIR", "SDC_FILE"] + [f"{corner.upper()}_LIB_FILES" for corner in CORNERS]
        variables = flow_variables(args.makefile, work, names)
        if variables["CORNERS"].split() != list(CORNERS):
            raise FlowError(f"the flow's corners are {variables['CORNERS']}, not {' '.join(CORNERS)}")
        environment = dict(os.environ, CONSTRAINTS=variables.pop("SDC_FILE"), **variables)
        with open(work / "slack.log", "w") as log:
            command = [args.openroad, "-no_init", "-no_splash", "-exit", "-threads", "2", str(DESIGN / "slack.tcl")]
            result = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT, env=environment, cwd=work)
        if result.returncode:
            raise FlowError(f"timing of the routed design failed: {work / 'slack.log'}")

        figures = read_figures(work / "slack.log", Path(variables["LOG_DIR"]) / "5_2_route.json")
    except (FlowError, OSError) as error:
        print(f"run_flow: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
