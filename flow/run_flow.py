#!/usr/bin/env python3
"""Sequencer place and route

Takes rtl/read_sequencer.sv through the stock ORFS flow for ihp-sg13g2 to the routed design,
times it with one Liberty corner loaded at a time, and prints the figures as name = number.

    python3 flow/run_flow.py [RUN_FOLDER]

The run folder is $SIGNOFF_DIR when that is set, else RUN_FOLDER, else build/flow.
Run it from the project root.
"""

import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

FLOW = Path(__file__).resolve().parent
CONFIG = FLOW / "config.mk"
SDC = FLOW / "constraint.sdc"
TIMING = FLOW / "timing.tcl"
DEFAULT_RUN = FLOW.parent / "build/flow"
DEFAULT_FLOW_HOME = "/opt/orfs/flow"
TOOLS = ("make", "yosys", "openroad", "klayout")
CORNERS = ("slow", "fast")
THREADS = 2
ORFS_FOLDERS = ("logs", "objects", "reports", "results")
# A slack this large means that no path was timed.
SLACK_LIMIT_NS = 1000.0

ROUTE_COUNT = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\S+?)\.?\s*$", re.M)
WORST_SLACK = re.compile(r"^worst slack (max|min) (\S+)\s*$", re.M)
STAGE = re.compile(r"^Running (\S+), stage (\S+)")


class ReportError(Exception):
    """A report lacks the section that is read, or holds a number that cannot be read."""


class FlowError(Exception):
    """A tool is missing or a step of the flow failed."""


def progress(message):
    print(f"flow: {message}", file=sys.stderr, flush=True)


# Report parsing

def number(text, what):
    """A finite number, or ReportError naming what it was."""
    try:
        value = float(text)
    except ValueError:
        raise ReportError(f"{what}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise ReportError(f"{what}: {text!r} is not finite")
    return value


def route_violations(log_text):
    """DRC violations left by detailed routing: the last DRT-0199 count of its log."""
    counts = ROUTE_COUNT.findall(log_text)
    if not counts:
        raise ReportError("detailed route log has no DRT-0199 violation count")
    if not counts[-1].isdigit():
        raise ReportError(f"detailed route violation count {counts[-1]!r} is not a count")
    return int(counts[-1])


def worst_slacks(report_text):
    """Worst setup and hold slack in ns from report_worst_slack -max and -min."""
    found = {}
    for kind, text in WORST_SLACK.findall(report_text):
        if kind in found:
            raise ReportError(f"timing report has two 'worst slack {kind}' lines")
        value = number(text, f"worst slack {kind}")
        if abs(value) >= SLACK_LIMIT_NS:
            raise ReportError(f"worst slack {kind} of {text} ns times no path")
        found[kind] = value
    for kind in ("max", "min"):
        if kind not in found:
            raise ReportError(f"timing report has no 'worst slack {kind}' line")
    return found["max"], found["min"]


def worst(slacks):
    """Corner and value of the least slack in a mapping of corner to slack."""
    if not slacks:
        raise ReportError("no corner was timed")
    corner = min(slacks, key=slacks.get)
    return corner, slacks[corner]


def metric(metrics_text, key):
    """One number from an ORFS metrics JSON file."""
    try:
        metrics = json.loads(metrics_text)
    except json.JSONDecodeError as error:
        raise ReportError(f"metrics file is not JSON: {error}") from None
    if not isinstance(metrics, dict) or key not in metrics:
        raise ReportError(f"metrics file has no {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ReportError(f"metric {key} holds {value!r}, not a number")
    return number(str(value), key)


def read_report(path):
    if not path.is_file():
        raise ReportError(f"{path} is missing")
    return path.read_text(errors="replace")


# Flow steps

def run_folder():
    if os.environ.get("SIGNOFF_DIR"):
        return Path(os.environ["SIGNOFF_DIR"]).resolve()
    if len(sys.argv) > 2:
        raise FlowError("usage: python3 flow/run_flow.py [RUN_FOLDER]")
    return Path(sys.argv[1]).resolve() if len(sys.argv) == 2 else DEFAULT_RUN


def check_tools(flow_home):
    missing = [tool for tool in TOOLS if shutil.which(tool) is None]
    if missing:
        raise FlowError(f"missing tools: {' '.join(missing)}")
    if not (flow_home / "Makefile").is_file():
        raise FlowError(f"no ORFS Makefile under FLOW_HOME={flow_home}")
    for path in (CONFIG, SDC, TIMING):
        if not path.is_file():
            raise FlowError(f"{path} is missing")


def make_command(flow_home, run, *targets):
    # WORK_HOME puts every result, log and report of ORFS in the run folder.
    return ["make", f"--file={flow_home / 'Makefile'}", f"DESIGN_CONFIG={CONFIG}",
            f"FLOW_HOME={flow_home}", f"WORK_HOME={run}", f"NUM_CORES={THREADS}", *targets]


def flow_variables(flow_home, run, names):
    """Values of ORFS variables as the flow sets them for this design."""
    result = subprocess.run(make_command(flow_home, run, *[f"print-{name}" for name in names]),
                            cwd=run, capture_output=True, text=True)
    if result.returncode != 0:
        raise FlowError(f"make could not read the design configuration:\n{result.stderr.strip()}")
    values = {}
    for line in result.stdout.splitlines():
        name, separator, value = line.partition(": ")
        if separator and name in names:
            values[name] = value.strip()
    for name in names:
        if not values.get(name):
            raise FlowError(f"the design configuration gives no {name}")
    return values


def run_orfs(flow_home, run):
    """The stock flow from synthesis to the final routed design, logged in flow.log."""
    log_path = run / "flow.log"
    with open(log_path, "w") as log:
        process = subprocess.Popen(make_command(flow_home, run, "finish"), cwd=run,
                                   stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        for line in process.stdout:
            log.write(line)
            stage = STAGE.match(line)
            if stage:
                progress(f"stage {stage.group(2)}")
        process.wait()
    if process.returncode != 0:
        tail = "".join(log_path.read_text(errors="replace").splitlines(True)[-20:])
        raise FlowError(f"the flow failed (make exit {process.returncode}), see {log_path}:\n{tail}")


def time_corner(run, corner, liberty, results):
    """Worst setup and hold slack at one corner, from timing.tcl on the routed design."""
    log_path = run / f"timing_{corner}.log"
    environment = dict(os.environ, TIMING_LIBERTY=liberty, TIMING_SDC=str(SDC),
                       TIMING_ODB=str(results / "6_final.odb"), TIMING_SPEF=str(results / "6_final.spef"))
    with open(log_path, "w") as log:
        result = subprocess.run(["openroad", "-no_init", "-exit", "-threads", str(THREADS), str(TIMING)],
                                cwd=run, env=environment, stdout=log, stderr=subprocess.STDOUT, text=True)
    if result.returncode != 0:
        raise FlowError(f"timing at the {corner} corner failed, see {log_path}")
    return worst_slacks(read_report(log_path))


def main():
    run = run_folder()
    flow_home = Path(os.environ.get("FLOW_HOME", DEFAULT_FLOW_HOME))
    check_tools(flow_home)
    run.mkdir(parents=True, exist_ok=True)

    # Fresh ORFS folders
    for name in ORFS_FOLDERS:
        shutil.rmtree(run / name, ignore_errors=True)
    names = [f"{corner.upper()}_LIB_FILES" for corner in CORNERS] + ["RESULTS_DIR", "LOG_DIR"]
    variables = flow_variables(flow_home, run, names)
    results = Path(variables["RESULTS_DIR"])
    logs = Path(variables["LOG_DIR"])

    # Synthesis to routed design
    progress(f"ORFS in {run}, {THREADS} threads")
    run_orfs(flow_home, run)
    for name in ("6_final.odb", "6_final.spef", "6_final.gds"):
        if not (results / name).is_file():
            raise FlowError(f"the flow left no {name}")

    # Routing and design figures
    violations = route_violations(read_report(logs / "5_2_route.log"))
    progress(f"detailed routing left {violations} violations")
    metrics = read_report(logs / "6_report.json")
    cells = metric(metrics, "finish__design__instance__count__stdcell")
    core_area = metric(metrics, "finish__design__core__area")

    # Timing, one corner at a time
    setup, hold = {}, {}
    for corner in CORNERS:
        progress(f"timing at the {corner} corner")
        setup[corner], hold[corner] = time_corner(run, corner, variables[f"{corner.upper()}_LIB_FILES"], results)
        progress(f"{corner}: setup {setup[corner]:.4f} ns, hold {hold[corner]:.4f} ns")
    setup_corner, setup_worst = worst(setup)
    hold_corner, hold_worst = worst(hold)
    progress(f"worst setup at {setup_corner}, worst hold at {hold_corner}")

    # Figures
    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {setup_worst:.4f}")
    print(f"hold_slack_ns = {hold_worst:.4f}")
    for corner in CORNERS:
        print(f"setup_slack_{corner}_ns = {setup[corner]:.4f}")
        print(f"hold_slack_{corner}_ns = {hold[corner]:.4f}")
    print(f"cell_count = {cells:.0f}")
    print(f"core_area_um2 = {core_area:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, ReportError) as error:
        print(f"flow: FAILED: {error}", file=sys.stderr)
        sys.exit(1)
