#!/usr/bin/env python3
"""Read sequencer bench

Compiles the sequencer's self-checking bench and its reset test with Icarus, runs them,
and prints the two figures that they end with, failures = N and reset_unknowns = N.
Logs go to $SIGNOFF_DIR, else to the folder given as the first argument, else to
build/sequencer. Any missing tool, failed compile, crashed simulation or
unreadable summary exits non-zero.
"""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
DEFAULT_FOLDER = ROOT / "build/sequencer"
SOURCES = ("rtl/read_sequencer.sv", "model/read_path_model.sv")
# top module, its source and the figure of its last line
BENCHES = (
    ("read_sequencer_tb", "tb/sequencer/read_sequencer_tb.sv", "failures"),
    ("reset_tb", "tb/sequencer/reset_tb.sv", "reset_unknowns"),
)
FAILURE_PREFIX = "FAIL "


class SequencerRunError(RuntimeError):
    """Raised when a bench cannot give its figure."""


def progress(message):
    print(f"sequencer: {message}", file=sys.stderr, flush=True)


def parse_summary(text, figure):
    """Count on the last line, 'FIGURE = N', checked against the FAIL lines above it."""
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    named = [line for line in lines if re.match(rf"{re.escape(figure)}\b", line)]
    if not named:
        raise SequencerRunError(f"no '{figure} = N' line")
    if len(named) > 1:
        raise SequencerRunError(f"{len(named)} '{figure}' lines, expected one")
    match = re.fullmatch(rf"{re.escape(figure)} = (\d+)", named[0])
    if not match:
        raise SequencerRunError(f"garbled summary line {named[0]!r}")
    if lines[-1] != named[0]:
        raise SequencerRunError(f"the '{figure}' line is not the last line")
    count = int(match.group(1))
    reported = sum(line.startswith(FAILURE_PREFIX) for line in lines)
    if reported != count:
        raise SequencerRunError(f"{figure} = {count}, but {reported} lines start with {FAILURE_PREFIX.strip()}")
    return count


def run_folder(argv, environment):
    """$SIGNOFF_DIR, else the first argument, else the default folder."""
    if environment.get("SIGNOFF_DIR"):
        return Path(environment["SIGNOFF_DIR"])
    if len(argv) > 1:
        return Path(argv[1])
    return DEFAULT_FOLDER


def find_tools():
    tools = {}
    for name in ("iverilog", "vvp"):
        path = shutil.which(name)
        if path is None:
            raise SequencerRunError(f"{name} is not on PATH")
        tools[name] = path
    return tools


def run_logged(command, log_path, what):
    """Run a command with its output in a log; a non-zero exit is an error."""
    try:
        with open(log_path, "w") as log:
            result = subprocess.run(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)
    except OSError as error:
        raise SequencerRunError(f"{what} could not start: {error}")
    if result.returncode != 0:
        raise SequencerRunError(f"{what} exited with code {result.returncode}, see {log_path}")


def run_bench(tools, top, source, figure, folder):
    """Compile and simulate one bench and return its figure."""
    for path in SOURCES + (source,):
        if not (ROOT / path).is_file():
            raise SequencerRunError(f"{path} is missing")
    image = folder / f"{top}.vvp"
    compile_log = folder / f"{top}.compile.log"
    simulation_log = folder / f"{top}.log"
    progress(f"compiling {top}")
    run_logged([tools["iverilog"], "-g2012", "-s", top, "-o", str(image)] + list(SOURCES) + [source],
               compile_log, f"the compile of {top}")
    progress(f"simulating {top}")
    run_logged([tools["vvp"], "-n", str(image)], simulation_log, f"the simulation of {top}")
    try:
        text = simulation_log.read_text()
    except OSError as error:
        raise SequencerRunError(f"cannot read {simulation_log}: {error}")
    try:
        count = parse_summary(text, figure)
    except SequencerRunError as error:
        raise SequencerRunError(f"{top}: {error}, see {simulation_log}")
    progress(f"{top} {figure} = {count}, log {simulation_log}")
    return count


def main(argv, environment=os.environ):
    folder = run_folder(argv, environment).resolve()
    try:
        folder.mkdir(parents=True, exist_ok=True)
        tools = find_tools()
    except (OSError, SequencerRunError) as error:
        progress(f"cannot run: {error}")
        return 1
    progress(f"logs in {folder}")
    figures, errors = [], []
    for top, source, figure in BENCHES:
        try:
            figures.append((figure, run_bench(tools, top, source, figure, folder)))
        except SequencerRunError as error:
            errors.append(str(error))
    for figure, count in figures:
        print(f"{figure} = {count}", flush=True)
    for error in errors:
        progress(f"error: {error}")
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
