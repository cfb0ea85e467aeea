#!/usr/bin/env python3
"""Clamp loop stability bench"""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from loop_margin import (MeasurementError, loaded_loop_gain, phase_margin, pole_frequency,  # noqa: E402
                         read_wrdata, worst)

CELL = "bitline_clamp"
OPEN_CELL = "bitline_clamp_open"
INVERTING_INPUT = "XMINM"
DIODE_NODES = ("NP", "NM", "PD")

# name, column, cell resistance
CASES = [
    ("2u27", "data", "88.1k"),
    ("3u75", "data", "53.3k"),
    ("7u5", "data", "26.7k"),
    ("15u", "data", "13.3k"),
    ("22u2", "data", "9.01k"),
    ("reference_15u", "reference", "13.3k"),
    ("reference_7u5", "reference", "26.7k"),
    ("reference_3u75", "reference", "53.3k"),
]

FAILURE = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|interrupted due to error|"
                     r"timestep too small|unable to open|unknown subckt|undefined parameter", re.I | re.M)


class BenchError(RuntimeError):
    """Raised when the bench cannot produce its figures."""


def progress(message):
    print(f"loop: {message}", file=sys.stderr, flush=True)


def subcircuit(text, name):
    """Lines of one .subckt block, with continuation lines joined."""
    joined = re.sub(r"\n\+", " ", text)
    match = re.search(rf"(?ims)^\.subckt\s+{re.escape(name)}\s.*?^\.ends\b[^\n]*", joined)
    if not match:
        raise BenchError(f"the netlist has no subcircuit {name}")
    return match.group(0).split("\n")


def open_copy(text):
    """Renamed copy of the clamp with its loop opened at the gate of XMINM.

    The gate moves to a new port FB, and the diode-load nodes become ports so
    that the bench can drive them with a test current.
    """
    lines = subcircuit(text, CELL)
    header = lines[0].split()
    ports = header[2:]
    if "BL" not in [port.upper() for port in ports]:
        raise BenchError(f"{CELL} has no BL port")
    body = " ".join(lines[1:])
    for node in DIODE_NODES:
        if not re.search(rf"(?i)(^|\s){node}(\s|$)", body):
            raise BenchError(f"{CELL} has no internal node {node}")

    found = 0
    for index, line in enumerate(lines):
        words = line.split()
        if words and words[0].upper() == INVERTING_INPUT:
            if len(words) < 5 or words[2].upper() != "BL":
                raise BenchError(f"{INVERTING_INPUT} does not have its gate on BL: {line.strip()}")
            words[2] = "FB"
            lines[index] = " ".join(words)
            found += 1
    if found != 1:
        raise BenchError(f"{CELL} holds {found} instances named {INVERTING_INPUT}, expected one")

    lines[0] = " ".join([".subckt", OPEN_CELL, *ports, "FB", *DIODE_NODES])
    return "\n".join(lines) + "\n"


def deck(case, column, resistance, files, supply):
    """ngspice deck for one case.

    The first AC run injects at the moved gate and gives the open-loop
    return. The others drive 1 A into BL and into each diode node with the
    injection source at zero, so their voltages are the open-loop
    impedances of those nodes.
    """
    if column == "data":
        word_lines = " ".join(["supply"] + ["0"] * 15)
        array = f"xcolumn bl 0 {word_lines} data_column r1={resistance}"
    else:
        array = f"xcolumn bl 0 supply reference_column r={resistance}"
    probed = ["bl"] + [node.lower() for node in DIODE_NODES]
    probes = "\n".join(f"iprobe_{name} 0 {name} dc 0 ac 0" for name in probed)
    control = ["ac dec 40 1k 10g", f"wrdata loop_{case}.dat v(bl) v(fb) i(vinject)"]
    previous = "vinject"
    for name in probed:
        control += [f"alter @{previous}[acmag]=0", f"alter @iprobe_{name}[acmag]=1",
                    "ac dec 40 1k 10g", f"wrdata {name}_{case}.dat v({name})"]
        previous = f"iprobe_{name}"
    control = "\n".join(control)
    return f"""Bitline clamp loop, {case}
.include "{files['header']}"
.include "{files['netlist']}"
.include "{files['array']}"
.include "{files['open']}"
.param supply_volts={supply}

* supply, bias and reference
vsupply supply 0 {{supply_volts}}
ibias ibias 0 10u
xbias supply 0 ibias vbp vbn vmir bias_gen
vreference vref_source 0 0.2
rreference vref_source vref 1k
venable enable 0 {{supply_volts}}

* mirror released, its copies into held integrating nodes
vprecharge precharge 0 0
vout out 0 0.2
xmirror supply 0 drain vmir precharge out out out column_mirror

* clamp opened at its inverting input
xclamp supply 0 vref bl drain vbp vbn enable fb np nm pd {OPEN_CELL}
lbreak bl fb 1e9
cbreak fb inject 1
vinject inject 0 dc 0 ac 1
{probes}

* column with its cell selected
{array}

.control
set num_threads=1
save v(bl) v(fb) v(np) v(nm) v(pd) i(vinject)
{control}
.endc
.end
"""


def simulate(case, text, folder, environment):
    """Run one deck and return its log, failing on any simulator error."""
    path = folder / f"loop_{case}.sp"
    path.write_text(text)
    try:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, env=environment,
                                capture_output=True, text=True, timeout=600)
    except subprocess.TimeoutExpired as error:
        raise BenchError(f"ngspice timed out on case {case}") from error
    log = result.stdout + result.stderr
    (folder / f"loop_{case}.log").write_text(log)
    if result.returncode != 0:
        raise BenchError(f"ngspice exited with {result.returncode} on case {case}, see loop_{case}.log")
    failure = FAILURE.search(log)
    if failure:
        raise BenchError(f"ngspice reported '{failure.group(0).strip()}' on case {case}, see loop_{case}.log")
    return log


def measure(case, folder):
    """Phase margin, crossover and lowest diode-node pole of one case."""
    frequency, (returned, injected, source_current) = read_wrdata(folder / f"loop_{case}.dat", 3)
    _, (return_impedance,) = read_wrdata(folder / f"bl_{case}.dat", 1)

    # the source's own current flows out of the injected node
    gain = loaded_loop_gain(returned, injected, -source_current, return_impedance)
    margin, crossover = phase_margin(frequency, gain)

    # each diode node is driven by 1 A, so its voltage is its impedance
    poles = {}
    for node in DIODE_NODES:
        node_frequency, (impedance,) = read_wrdata(folder / f"{node.lower()}_{case}.dat", 1)
        poles[node] = pole_frequency(node_frequency, impedance)
    node, pole = worst(poles)
    return margin, crossover, node, pole


def environment_for(folder):
    """Simulator environment. Outside signoff, the kit's start-up file is copied beside the decks."""
    environment = dict(os.environ, PDK="ihp-sg13g2")
    if "SPICE_USERINIT_DIR" not in environment and not (folder / ".spiceinit").exists():
        kit = Path(environment.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
        if not kit.exists():
            raise BenchError(f"no ngspice start-up file: {kit} is missing")
        shutil.copy(kit, folder / ".spiceinit")
    return environment


def required_file(variable, default=None):
    value = os.environ.get(variable, default)
    if not value:
        raise BenchError(f"{variable} is not set")
    path = Path(value).resolve()
    if not path.is_file():
        raise BenchError(f"{variable} names {path}, which does not exist")
    return path


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    supply = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    files = {
        "netlist": required_file("SIGNOFF_NETLIST"),
        "header": required_file("SIGNOFF_HEADER"),
        "array": required_file("LOOP_ARRAY_MODEL", str(Path(__file__).resolve().parent / "array.spice")),
    }

    # opened copy of the clamp
    netlist = files["netlist"].read_text()
    for name in ("bias_gen", "column_mirror"):
        subcircuit(netlist, name)
    files["open"] = folder / "clamp_open.spice"
    files["open"].write_text(f"* {CELL} opened at the gate of {INVERTING_INPUT}\n" + open_copy(netlist))
    environment = environment_for(folder)

    # simulate and measure each case
    margins, crossovers, ratios, poles = {}, {}, {}, {}
    for case, column, resistance in CASES:
        progress(f"case {case}, {column} column, {resistance}Ohm cell")
        simulate(case, deck(case, column, resistance, files, supply), folder, environment)
        margin, crossover, node, pole = measure(case, folder)
        progress(f"case {case}: margin {margin:.1f} deg at {crossover / 1e6:.2f} MHz, "
                 f"lowest diode pole {pole / 1e6:.1f} MHz on {node}")
        margins[case], crossovers[case] = margin, crossover
        ratios[case], poles[case] = pole / crossover, pole

    # report worst figures
    worst_case, worst_margin = worst(margins)
    ratio_case, worst_ratio = worst(ratios)
    print(f"phase_margin_deg = {worst_margin:.4g}")
    print(f"crossover_mhz = {crossovers[worst_case] / 1e6:.4g}")
    print(f"mirror_pole_over_crossover = {worst_ratio:.4g}")
    print(f"mirror_pole_mhz = {poles[ratio_case] / 1e6:.4g}")
    for case, _, _ in CASES:
        print(f"margin_{case}_deg = {margins[case]:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasurementError) as error:
        progress(f"failed: {error}")
        sys.exit(1)
