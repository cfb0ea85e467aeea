#!/usr/bin/env python3
"""Model bench: block simulations, the model in Icarus and a short transistor read"""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))
import model_fit  # noqa: E402
from model_fit import FitError  # noqa: E402
import read_measure  # noqa: E402
from loop import BenchError, environment_for, required_file  # noqa: E402

VREF = 0.2
LEVELS = (10e3, 20e3, 40e3, 80e3)
REFERENCES = (13.3e3, 26.7e3, 53.3e3)
THRESHOLDS = (15e-6, 7.5e-6, 3.75e-6)
MIRROR_CELLS = (80e3, 53.3e3, 40e3, 26.7e3, 20e3, 13.3e3, 10e3)
# Comparator cases: A against B as a share of B's current, alternating so that T flips.
# Cases of 1.5 % fell within the drawn comparator's own offset, so the smallest step is 4 %.
COMPARATOR_STEPS = (0.2, -0.2, 0.1, -0.1, 0.04, -0.04)
COMPARATOR_FIRST, COMPARATOR_PERIOD = 20e-9, 30e-9
COMPARATOR_VECTORS = ("v(latch)", "v(hold)", "v(done)", "v(t)", "v(integrate_a)", "v(integrate_b)")
MIRROR_VECTORS = ("v(precharge)", "i(vmeasure0)", "i(vcopy0_1)", "i(vcopy0_2)", "i(vcopy0_3)")
CAPACITOR_ARRAYS = ("integrating_capacitors_15u", "integrating_capacitors_7u5", "integrating_capacitors_3u75")
# Comparators whose threshold is next to each level, where A - B is compared
NEIGHBOURS = {10e3: (1,), 20e3: (1, 2), 40e3: (2, 3), 80e3: (3,)}
# The sequencer's share of the supply current at tt, from the idd bench's per-block breakdown
SEQUENCER_CURRENT = 70.0e-6
# A read raises PRECHARGE with the word lines at the falling CLK edge and drops it at the next
# falling edge, a full cycle later.
PRECHARGE_PULSE = 5.0e-9
# Sequencer run: CLK edges of its first read, whose SE crosses half supply at 112.8 ns, and the
# rising edge after the falling edge that registers the second read's SE, 30 ns later. Each
# entry is the delay's parameter, the output, its direction, the CLK edge and whether that
# edge rises.
SEQUENCER_EDGES = (
    ("WLEN_RISE_DELAY", "v(wlen)", True, 115.0e-9, False),
    ("PRECHARGE_RISE_DELAY", "v(precharge)", True, 115.0e-9, False),
    ("PRECHARGE_FALL_DELAY", "v(precharge)", False, 120.0e-9, False),
    ("HOLD_FALL_DELAY", "v(hold)", False, 127.5e-9, True),
    ("LATCH_RISE_DELAY", "v(latch)", True, 132.5e-9, True),
    ("WLEN_FALL_DELAY", "v(wlen)", False, 140.0e-9, False),
    ("HOLD_RISE_DELAY", "v(hold)", True, 142.5e-9, True),
    ("LATCH_FALL_DELAY", "v(latch)", False, 147.5e-9, True),
)
SEQUENCER_VECTORS = ("v(clk)", "v(wlen)", "v(precharge)", "v(hold)", "v(latch)", "v(done1)", "v(valid)")
# Controls of the transistor read, from SE rising, with the vectors that the read deck adds
SCHEDULE_VECTORS = ("v(se)", "v(wlen)", "v(xdut.precharge)", "v(xdut.hold)", "v(xdut.latch)")
SCHEDULE_EVENTS = (("wlen_rise", "v(wlen)", True), ("precharge_rise", "v(xdut.precharge)", True),
                   ("precharge_fall", "v(xdut.precharge)", False), ("hold_fall", "v(xdut.hold)", False),
                   ("latch_rise", "v(xdut.latch)", True), ("wlen_fall", "v(wlen)", False))
STDCELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

FAILURE = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|interrupted due to error|"
                     r"timestep too small|unable to open|unknown subckt|undefined parameter|"
                     r"could not find", re.I | re.M)


def progress(message):
    print(f"model: {message}", file=sys.stderr, flush=True)


# Files and simulator

def top_levels(folder):
    """read_path and read_core alone, since the leaf cells come from the sign-off netlist."""
    source = ROOT / "build/spice/read_path.spice"
    if not source.is_file():
        raise BenchError(f"{source} is missing: run make first")
    text = re.sub(r"\n\+", " ", source.read_text())
    kept = []
    for name in ("read_path", "read_core"):
        match = re.search(rf"(?ims)^\.subckt\s+{name}\s.*?^\.ends\b[^\n]*", text)
        if not match:
            raise BenchError(f"{source} has no subcircuit {name}")
        kept.append(match.group(0))
    path = folder / "top_levels.spice"
    path.write_text("* read_path and read_core, taken from build/spice/read_path.spice\n" + "\n\n".join(kept) + "\n")
    return path


def start_spice(name, text, folder, environment):
    (folder / f"{name}.sp").write_text(text)
    if shutil.which("ngspice") is None:
        raise BenchError("ngspice is not on the path")
    log = open(folder / f"{name}.log", "w")
    return subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder, env=environment,
                            stdout=log, stderr=subprocess.STDOUT, text=True)


def finish_spice(name, process, folder, timeout=1500):
    try:
        code = process.wait(timeout=timeout)
    except subprocess.TimeoutExpired as error:
        process.kill()
        raise BenchError(f"ngspice timed out on {name}") from error
    log = (folder / f"{name}.log").read_text()
    if code != 0:
        raise BenchError(f"ngspice exited with {code} on {name}, see {name}.log")
    failure = FAILURE.search(log)
    if failure:
        raise BenchError(f"ngspice reported '{failure.group(0).strip()}' on {name}, see {name}.log")
    return log


def run_spice(name, text, folder, environment):
    progress(f"simulate {name}")
    return finish_spice(name, start_spice(name, text, folder, environment), folder)


def deck_head(title, files, supply):
    return f"""{title}
.include "{files['header']}"
.include "{files['netlist']}"
.include "{files['array']}"
.param supply_volts={supply}
.option klu
vsupply vdd 0 {{supply_volts}}
ibias ibias 0 10u
xbias vdd 0 ibias vbp vbn vmir bias_gen
"""


def column_lines(k, cell, wordline, outputs):
    """One column as in read_core: clamp, current probe, mirror and the bench's column."""
    return [f"xclamp{k} vdd 0 vref bl{k} clamp_drain{k} vbp vbn enable bitline_clamp",
            f"vmeasure{k} drain{k} clamp_drain{k} 0",
            f"xmirror{k} vdd 0 drain{k} vmir precharge {' '.join(outputs)} column_mirror",
            f"xcolumn{k} bl{k} 0 {wordline} reference_column r={cell:.6g}"]


def control_lines(name, vectors, analysis):
    """One transient that writes the saved vectors to NAME.txt."""
    return [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
            "save " + " ".join(vectors), analysis, f"wrdata {name}.txt " + " ".join(vectors), ".endc", ".end"]


# Clamp level and cell current

def clamp_deck(name, resistances, files, supply):
    lines = [deck_head(f"Clamp level and cell current, {name}", files, supply),
             "vreference vref_source 0 0.2", "rreference vref_source vref 100",
             "venable enable 0 {supply_volts}", "vprecharge precharge 0 0", "vlevel level 0 0.2"]
    vectors = ["i(vsupply)"]
    for k, resistance in enumerate(resistances):
        lines += column_lines(k, resistance, "vdd", [f"out{k}"] * 3) + [f"vcopy{k} out{k} level 0"]
        vectors += [f"v(bl{k})", f"i(vmeasure{k})", f"i(vcopy{k})"]
    lines += control_lines(name, vectors, "tran 1n 400n")
    return "\n".join(lines) + "\n"


def clamp_figures(folder, name, resistances):
    count = len(resistances)
    names = ["i(vsupply)"] + [f"{kind}{k}{close}" for k in range(count)
                              for kind, close in (("v(bl", ")"), ("i(vmeasure", ")"), ("i(vcopy", ")"))]
    waves = model_fit.read_wrdata(folder / f"{name}.txt", names)
    last = waves["time"] >= waves["time"][-1] - 50e-9

    def settled(vector):
        return float(np.mean(waves[vector][last]))

    bitlines = [settled(f"v(bl{k})") for k in range(count)]
    currents = [abs(settled(f"i(vmeasure{k})")) for k in range(count)]
    copies = [abs(settled(f"i(vcopy{k})")) for k in range(count)]
    quiescent = abs(settled("i(vsupply)")) - sum(currents) - sum(copies)
    return bitlines, currents, quiescent


# Mirror gain and settling

def mirror_deck(name, resistance, files, supply):
    """Data column at one cell and the three reference columns, word lines on at 20 ns.

    PRECHARGE rises with the word lines and falls PRECHARGE_PULSE later, as in a read. The
    clamps drive the mirror diodes as in a read, since an ideal current sink would pull a
    diode's drain without limit while PRECHARGE ties its gate to VMIR.
    """
    start, stop = 20e-9, 80e-9
    lines = [deck_head(f"Mirror settling from the pre-bias, {name}", files, supply),
             "vreference vref_source 0 0.2", "rreference vref_source vref 100",
             "venable enable 0 {supply_volts}", "vlevel level 0 0.2",
             f"vwordline wordline_source 0 pwl(0 0 {start - 50e-12:.4g} 0 {start + 50e-12:.4g} {{supply_volts}})",
             "rwordline wordline_source wordline 50",
             f"vprecharge precharge_source 0 pulse(0 {{supply_volts}} {start - 50e-12:.4g} 100p 100p "
             f"{PRECHARGE_PULSE - 100e-12:.4g} 1)",
             "rprecharge precharge_source precharge 50"]
    for k, cell in enumerate((resistance,) + REFERENCES):
        outputs = [f"out{k}_{copy}" for copy in (1, 2, 3)]
        lines += column_lines(k, cell, "wordline", outputs) + [f"vcopy{k}_{copy} out{k}_{copy} level 0" for copy in (1, 2, 3)]
    lines += control_lines(name, MIRROR_VECTORS, f"tran 10p {stop:.4g} 0 100p")
    return "\n".join(lines) + "\n"


def mirror_figures(folder, name, supply):
    """Cell current, gain, copy current at PRECHARGE falling and settling time constant."""
    waves = model_fit.read_wrdata(folder / f"{name}.txt", MIRROR_VECTORS)
    time = waves["time"]
    copy = np.mean([np.abs(waves[f"i(vcopy0_{k})"]) for k in (1, 2, 3)], axis=0)
    release = model_fit.crossing(time, waves["v(precharge)"], supply / 2, False, 20e-9, time[-1])
    if release is None:
        raise FitError(f"{name}: PRECHARGE never falls")
    settled = time >= time[-1] - 5e-9
    final = float(np.mean(copy[settled]))
    current = float(np.mean(np.abs(waves["i(vmeasure0)"][settled])))
    idle = float(np.mean(np.abs(waves["i(vmeasure0)"][(time > 10e-9) & (time < 19e-9)])))
    # The release injects a spike of charge that is over within 0.3 ns.
    tail = (time >= release + 0.3e-9) & (time <= release + 15e-9)
    prebias, tau = model_fit.settle_fit(time[tail] - release, copy[tail], final)
    return current, final / current, prebias, tau, idle


# Comparator decision and node capacitance

def comparator_deck(name, array, reference, files, supply):
    cases = len(COMPARATOR_STEPS)
    stop = COMPARATOR_FIRST + (cases + 1) * COMPARATOR_PERIOD

    def at(k, offset):
        return COMPARATOR_FIRST + k * COMPARATOR_PERIOD + offset

    latch = ["0 {supply_volts}"]
    hold = ["0 {supply_volts}"]
    for k in range(cases):
        latch += [f"{at(k, -50e-12):.5g} {{supply_volts}}", f"{at(k, 50e-12):.5g} 0",
                  f"{at(k, 15e-9 - 50e-12):.5g} 0", f"{at(k, 15e-9 + 50e-12):.5g} {{supply_volts}}"]
        hold += [f"{at(k, 10e-9 - 50e-12):.5g} {{supply_volts}}", f"{at(k, 10e-9 + 50e-12):.5g} 0",
                 f"{at(k, 20e-9 - 50e-12):.5g} 0", f"{at(k, 20e-9 + 50e-12):.5g} {{supply_volts}}"]
    current_a = [f"0 {reference:.5g}"]
    for k, step in enumerate(COMPARATOR_STEPS):
        previous = reference if k == 0 else reference * (1 + COMPARATOR_STEPS[k - 1])
        change = at(k, -5e-9)
        current_a += [f"{change - 100e-12:.5g} {previous:.5g}", f"{change + 100e-12:.5g} {reference * (1 + step):.5g}"]
    # Each input sees one copy's drain, as in read_core; the loading mirrors are off.
    loads = []
    for node in ("a", "b", "spare1", "spare2"):
        outputs = ["0", "0", "0"]
        outputs[CAPACITOR_ARRAYS.index(array)] = node
        loads.append(f"xload_{node} vdd 0 vdd vdd 0 {' '.join(outputs)} column_mirror")
    lines = [deck_head(f"Comparator decision and node capacitance, {name}", files, supply),
             "xdecap vdd 0 supply_decap",
             f"ia vdd a pwl({' '.join(current_a)})", f"ib vdd b {reference:.5g}",
             f"ispare1 vdd spare1 {reference:.5g}", f"ispare2 vdd spare2 {reference:.5g}",
             *loads,
             f"vlatch latch_source 0 pwl({' '.join(latch)})", "rlatch latch_source latch 50",
             f"vhold hold_source 0 pwl({' '.join(hold)})", "rhold hold_source hold 50",
             "xdut vdd 0 a b spare1 spare2 hold latch t done integrate_a integrate_b integrate_spare1 "
             "integrate_spare2 shift current_comparator",
             f"xcapacitors 0 shift integrate_a integrate_b integrate_spare1 integrate_spare2 {array}",
             "* sequencer input loads", "ct t 0 8f", "cdone done 0 2.5f"]
    lines += control_lines(name, COMPARATOR_VECTORS, f"tran 10p {stop:.5g} 0 100p")
    return "\n".join(lines) + "\n"


def comparator_figures(folder, name, reference, supply):
    waves = model_fit.read_wrdata(folder / f"{name}.txt", COMPARATOR_VECTORS)
    time = waves["time"]
    half = supply / 2
    period = COMPARATOR_PERIOD
    currents, node_a, differences, delays, windows, resets, decisions = [], [], [], [], [], [], []
    for k, step in enumerate(COMPARATOR_STEPS):
        start = COMPARATOR_FIRST + k * period
        hold_fall = model_fit.crossing(time, waves["v(hold)"], half, False, start, start + period)
        latch_rise = model_fit.crossing(time, waves["v(latch)"], half, True, start + 1e-9, start + period)
        if hold_fall is None or latch_rise is None:
            raise FitError(f"{name}: case {k + 1} has no HOLD or LATCH edge")
        done_rise = model_fit.crossing(time, waves["v(done)"], half, True, latch_rise, start + period)
        if done_rise is None:
            raise FitError(f"{name}: case {k + 1} gives no DONE edge")
        decisions.append(bool(np.interp(done_rise + 0.5e-9, time, waves["v(t)"]) > half))
        before = latch_rise - 50e-12
        a = float(np.interp(before, time, waves["v(integrate_a)"]))
        b = float(np.interp(before, time, waves["v(integrate_b)"]))
        currents.append(reference * (1 + step))
        node_a.append(a)
        differences.append(a - b)
        delays.append((done_rise - latch_rise) * 1e9)
        windows.append(latch_rise - hold_fall)
        latch_fall = model_fit.crossing(time, waves["v(latch)"], half, False, start + period - 1e-9,
                                        start + period + 1e-9)
        done_fall = None if latch_fall is None else model_fit.crossing(time, waves["v(done)"], half, False,
                                                                       latch_fall, latch_fall + 5e-9)
        if done_fall is not None:
            resets.append((done_fall - latch_fall) * 1e9)
    capacitance = model_fit.capacitance_fit(currents, node_a, float(np.mean(windows)))
    offset = model_fit.trip_offset(differences, decisions)
    if not resets:
        raise FitError(f"{name}: DONE never returns low after LATCH falls")
    return capacitance, offset, differences, delays, float(np.mean(resets))


# Sequencer delays

def sequencer_deck(files, supply):
    """Two reads of the synthesised sequencer, DONE rising 2 ns after the first LATCH edge.

    SE rises at 112.8 ns, 0.3 ns after a rising CLK edge as in the read bench, and again 30 ns
    later, which drops LATCH at the rising edge after the falling edge that registers it.
    """
    return f"""Sequencer delays
.include "{files['header']}"
.include "{files['stdcells']}"
.include "{files['sequencer']}"
.param supply_volts={supply}
vsupply vdd 0 {{supply_volts}}
vclk clk_source 0 pulse(0 {{supply_volts}} 2.45n 100p 100p 2.4n 5n)
rclk clk_source clk 50
vreset reset_source 0 pwl(0 0 7.8n 0 7.9n {{supply_volts}})
rreset reset_source rst_n 50
vse se_source 0 pwl(0 0 112.75n 0 112.85n {{supply_volts}} 117.75n {{supply_volts}} 117.85n 0
+ 142.75n 0 142.85n {{supply_volts}} 147.75n {{supply_volts}} 147.85n 0)
rse se_source se 50
vdone done_source 0 pwl(0 0 134.45n 0 134.55n {{supply_volts}})
rdone1 done_source done1 50
rdone2 done_source done2 50
rdone3 done_source done3 50
vt t 0 0
xsequencer vdd 0 clk rst_n se t t t done1 done2 done3 wlen precharge hold latch d0 d1 valid read_sequencer
* LATCH drives three comparators' LATCH inverters (4.5 um of gate, about 12 fF each) and wiring.
clatch latch 0 40f
chold hold 0 40f
cprecharge precharge 0 80f
cwlen wlen 0 70f
cvalid valid 0 5f
cd0 d0 0 5f
cd1 d1 0 5f
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save {' '.join(SEQUENCER_VECTORS)}
tran 20p 152n 0 100p
wrdata sequencer.txt {' '.join(SEQUENCER_VECTORS)}
.endc
.end
"""


def sequencer_figures(folder, supply):
    """Delay in ns of each output edge from its CLK edge, and VALID_DELAY from the last DONE.

    Each output edge is looked for in the half cycle after its CLK edge, so an edge that moves
    to the other CLK edge is reported, not matched to it.
    """
    waves = model_fit.read_wrdata(folder / "sequencer.txt", SEQUENCER_VECTORS)
    time, half = waves["time"], supply / 2
    delays = {}
    for name, vector, rising, edge, clock_rising in SEQUENCER_EDGES:
        clock = model_fit.crossing(time, waves["v(clk)"], half, clock_rising, edge - 1e-9, edge + 1e-9)
        if clock is None:
            raise FitError(f"the sequencer run has no {'rising' if clock_rising else 'falling'} CLK edge "
                           f"at {edge * 1e9:.1f} ns")
        output = model_fit.crossing(time, waves[vector], half, rising, clock, clock + 2.5e-9)
        if output is None:
            raise FitError(f"{vector} does not {'rise' if rising else 'fall'} within half a cycle of the "
                           f"CLK edge at {edge * 1e9:.1f} ns")
        delays[name] = (output - clock) * 1e9
    done = model_fit.crossing(time, waves["v(done1)"], half, True, 130e-9, 140e-9)
    valid = model_fit.crossing(time, waves["v(valid)"], half, True, 130e-9, 140e-9)
    if done is None or valid is None or not done < valid < done + 2e-9:
        raise FitError("the sequencer run lacks a DONE edge with VALID within 2 ns after it")
    delays["VALID_DELAY"] = (valid - done) * 1e9
    return delays


def schedule_instants(waves, first, period, reads, supply):
    """Instants in ns of each read's control edges after its SE rise, one dict per read."""
    half = supply / 2
    time = waves["time"]
    instants = []
    for k in range(reads):
        start = first + k * period
        se = model_fit.crossing(time, waves["v(se)"], half, True, start - 1e-9, start + 1e-9)
        if se is None:
            raise FitError(f"read {k + 1} of the transistor read has no SE rise near {start * 1e9:.1f} ns")
        read = {}
        for name, vector, rising in SCHEDULE_EVENTS:
            instant = model_fit.crossing(time, waves[vector], half, rising, se, se + period)
            if instant is None:
                raise FitError(f"read {k + 1} of the transistor read has no {name.replace('_', ' ')}")
            read[name] = (instant - se) * 1e9
        instants.append(read)
    return instants


def latest_instants(instants):
    """The latest instant of each control edge over the reads."""
    if not instants:
        raise FitError("no read to take the schedule from")
    return {name: max(read[name] for read in instants) for name, _, _ in SCHEDULE_EVENTS}


# Short transistor read, one read per level

def read_deck(files, supply):
    rows = {k: 20e3 for k in range(1, 17)}
    for k, resistance in enumerate(LEVELS, 1):
        rows[k] = resistance
    lines = [f"""Transistor read, one read per level
.include "{files['header']}"
.include "{files['netlist']}"
.include "{files['stdcells']}"
.include "{files['top']}"
.include "{files['sequencer']}"
.include "{files['array']}"
.param vdd={supply}
vsupply supply 0 {{vdd}}
.param {' '.join(f'r{k}={rows[k]:.6g}' for k in range(1, 17))}
.param reads={len(LEVELS)} tread=30n"""]
    for k in range(1, 17):
        if k <= len(LEVELS):
            lines.append(f"vsel{k} sel{k} 0 pulse(0 {{vdd}} {{tfirst + {k - 1}*tread - 0.2n}} 100p 100p {{tread - 1n}} 1)")
        else:
            lines.append(f"vsel{k} sel{k} 0 0")
    # The read keeps the controls as well, for the schedule of each read.
    lines += [".control", "save " + " ".join(SCHEDULE_VECTORS), ".endc"]
    for include in ("fixture.inc", "dut_read_path.inc", "read_run.inc"):
        lines.append(f'.include "{ROOT / "benches" / include}"')
    lines += [".control", "wrdata schedule.txt " + " ".join(SCHEDULE_VECTORS), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def transistor_reads(folder, supply):
    deck = folder / "transistor_read.sp"
    resistances = read_measure.read_plan(deck)[:len(LEVELS)]
    waves = read_measure.load_waveforms(folder / "read.txt")
    timing = read_measure.deck_params(deck)
    timing.update(read_measure.deck_params(ROOT / "benches/fixture.inc"))
    if not all(name in timing for name in ("tfirst", "tread", "reads")):
        raise BenchError("the read deck and fixture.inc do not set tfirst, tread and reads")
    read_measure.check_complete(waves, timing["tfirst"] + timing["reads"] * timing["tread"])
    reads = read_measure.measure_reads(waves, resistances)
    for read in reads:
        if read["code"] is None:
            raise BenchError(f"transistor read of {read['resistance']:.0f} Ohm gave no VALID edge")
    schedule = model_fit.read_wrdata(folder / "schedule.txt", SCHEDULE_VECTORS)
    instants = schedule_instants(schedule, timing["tfirst"], timing["tread"], len(LEVELS), supply)
    return reads, instants


# Model in Icarus

def compile_model(folder, parameters):
    """The model and its bench, compiled with one parameter set."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not on the path")
    (folder / "model_parameters.svh").write_text(
        model_fit.parameter_file(parameters, "Model parameters from the block simulations (written by model/model_bench.py)"))
    binary = folder / "model.vvp"
    compile_command = ["iverilog", "-g2012", "-DMODEL_PARAMETER_FILE", "-I", str(folder), "-o", str(binary),
                       str(ROOT / "rtl/read_sequencer.sv"), str(ROOT / "model/read_path_model.sv"),
                       str(ROOT / "model/model_tb.sv")]
    result = subprocess.run(compile_command, capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"iverilog failed: {result.stdout}{result.stderr}")
    return binary


def model_reads(folder, binary, cases, name):
    """One model read per case of (resistance, offset 1, offset 2, offset 3)."""
    case_path = folder / f"{name}_cases.txt"
    case_path.write_text("".join(f"{r:.6e} {o1:.6e} {o2:.6e} {o3:.6e}\n" for r, o1, o2, o3 in cases))
    result = subprocess.run(["vvp", "-n", str(binary), f"+cases={case_path}"], capture_output=True, text=True,
                            cwd=folder, timeout=3600)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"vvp exited with {result.returncode}, see {name}.log")
    return parse_model_log(result.stdout, len(cases))


READ_LINE = re.compile(r"read (\d+) resistance (\S+) code (none|\d)(.*)")


def parse_model_log(text, expected):
    """Reads printed by model_tb, in order, with their figures."""
    reads = []
    count = None
    for line in text.splitlines():
        match = READ_LINE.fullmatch(line.strip())
        if match:
            read = {"number": int(match.group(1)), "resistance": float(match.group(2)),
                    "code": None if match.group(3) == "none" else int(match.group(3))}
            words = match.group(4).split()
            if len(words) % 2:
                raise BenchError(f"model read line is garbled: {line}")
            for key, value in zip(words[::2], words[1::2]):
                read[key] = float(value)
            reads.append(read)
        elif line.startswith("reads "):
            count = int(line.split()[1])
        elif line.startswith("read "):
            raise BenchError(f"model read line is garbled: {line}")
    if count is None or count != expected or len(reads) != expected:
        raise BenchError(f"the model printed {len(reads)} reads and a count of {count}, for {expected} cases")
    return reads


def agreement(model, transistors):
    """Worst access error in % and the per-level comparison."""
    rows, worst_access, worst_latch, worst_difference = [], 0.0, 0.0, 0.0
    for m, t in zip(model, transistors):
        if m["code"] is None:
            raise BenchError(f"the model gave no VALID for {m['resistance']:.0f} Ohm")
        access = abs(m["access_ns"] - t["access_ns"]) / t["access_ns"] * 100
        latch = abs(m["latch_valid_ns"] - t["latch_valid_ns"])
        differences = []
        for k in NEIGHBOURS[t["resistance"]]:
            model_difference, transistor_difference = m[f"ab{k}_mv"], t[f"ab{k}_mv"]
            differences.append(abs(model_difference - transistor_difference) / abs(transistor_difference) * 100)
        worst_access = max(worst_access, access)
        worst_latch = max(worst_latch, latch)
        worst_difference = max(worst_difference, max(differences))
        rows.append((m, t))
    return worst_access, worst_latch, worst_difference, rows


# Parameters from the block runs

def block_parameters(folder, files, supply, environment):
    parameters = {}

    # mirror gain, pre-bias and settling
    gains, prebiases, tau_points, idles, currents = [], [], [], [], []
    for resistance in MIRROR_CELLS:
        name = f"mirror_{resistance / 1e3:g}k".replace(".", "k")
        run_spice(name, mirror_deck(name, resistance, files, supply), folder, environment)
        current, gain, prebias, tau, idle = mirror_figures(folder, name, supply)
        idles.append(idle)
        gains.append(gain)
        prebiases.append(prebias)
        tau_points.append((current, tau))
        currents.append(current)
        progress(f"mirror at {current * 1e6:.2f} uA: gain {gain:.4f}, pre-bias {prebias * 1e6:.3f} uA, "
                 f"tau {tau * 1e9:.2f} ns")
    parameters["MIRROR_GAIN"] = float(np.mean(gains))
    slope, intercept = np.polyfit(currents, prebiases, 1)
    parameters["PREBIAS_CURRENT"] = float(intercept)
    parameters["PREBIAS_SLOPE"] = float(slope)
    fit = model_fit.tau_fit([c for c, _ in tau_points], [t * 1e9 for _, t in tau_points], THRESHOLDS[2])
    parameters.update(fit)

    parameters["IDLE_CURRENT"] = float(np.mean(idles))
    # clamp level, select drop and quiescent current
    bitlines, currents, resistances, quiescents = [], [], [], []
    for name, group in (("clamp_levels", LEVELS), ("clamp_references", REFERENCES + (REFERENCES[-1],))):
        run_spice(name, clamp_deck(name, group, files, supply), folder, environment)
        b, c, q = clamp_figures(folder, name, group)
        bitlines += b
        currents += c
        resistances += list(group)
        quiescents.append(q)
        for resistance, bitline, current in zip(group, b, c):
            progress(f"{resistance / 1e3:.1f} kOhm: BL {bitline * 1e3:.2f} mV, column {current * 1e6:.3f} uA")
    # the clamp's standing current flows with the cell's
    cells = [current - parameters["IDLE_CURRENT"] for current in currents]
    parameters.update(model_fit.clamp_fit(VREF, bitlines, cells, resistances))
    parameters["QUIESCENT_CURRENT"] = float(np.mean(quiescents))

    # comparators
    differences, delays, resets = [], [], []
    for k, (array, threshold) in enumerate(zip(CAPACITOR_ARRAYS, THRESHOLDS), 1):
        reference = parameters["MIRROR_GAIN"] * threshold
        name = f"comparator_{k}"
        run_spice(name, comparator_deck(name, array, reference, files, supply), folder, environment)
        capacitance, offset, d, t, reset = comparator_figures(folder, name, reference, supply)
        parameters[f"CAPACITANCE_{k}"] = capacitance
        parameters[f"VOS_{k}"] = offset
        differences += [difference - offset for difference in d]
        delays += t
        resets.append(reset)
        progress(f"comparator {k}: C {capacitance * 1e15:.1f} fF, offset {offset * 1e3:+.1f} mV, LATCH to DONE "
                 + ", ".join(f"{delay:.2f} ns at {difference * 1e3:+.1f} mV" for difference, delay in zip(d, t)))
    parameters.update(model_fit.decision_fit(differences, delays))
    parameters["DONE_RESET_DELAY"] = float(np.mean(resets))

    # sequencer
    run_spice("sequencer", sequencer_deck(files, supply), folder, environment)
    delays = sequencer_figures(folder, supply)
    parameters.update(delays)
    progress("sequencer: " + ", ".join(f"{name.lower()} {value:.3f} ns" for name, value in delays.items()))
    parameters["NODE_CEILING"] = supply
    parameters["SEQUENCER_CURRENT"] = SEQUENCER_CURRENT
    parameters["VREF"] = VREF
    return parameters


def spec_level_cases():
    """Each level at -10, 0 and +10 %, with no offset."""
    return [(level * share, 0.0, 0.0, 0.0) for level in LEVELS for share in (0.9, 1.0, 1.1)]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--error-rate", action="store_true",
                        help="skip the transistor read and run the code error rate over cell spreads")
    arguments = parser.parse_args()
    folder = Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    supply = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    try:
        files = {"header": required_file("SIGNOFF_HEADER"), "netlist": required_file("SIGNOFF_NETLIST"),
                 "array": ROOT / "benches/array.spice", "top": top_levels(folder),
                 "sequencer": ROOT / "build/spice/read_sequencer.spice",
                 "stdcells": Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / STDCELLS}
        for key in ("array", "sequencer", "stdcells"):
            if not files[key].is_file():
                raise BenchError(f"{files[key]} is missing")
        environment = environment_for(folder)
        if arguments.error_rate:
            import error_rate
            parameters = block_parameters(folder, files, supply, environment)
            return error_rate.run(folder, compile_model(folder, parameters), model_reads)

        # transistor read alongside the block runs
        progress("simulate transistor_read, one read per level, alongside the block runs")
        read_process = start_spice("transistor_read", read_deck(files, supply), folder, environment)
        try:
            parameters = block_parameters(folder, files, supply, environment)
        except BaseException:
            read_process.kill()
            raise
        for name, value in sorted(parameters.items()):
            progress(f"parameter {name} = {value:.6g}")

        # model reads
        level_cases = [(level, 0.0, 0.0, 0.0) for level in LEVELS]
        model = model_reads(folder, compile_model(folder, parameters), level_cases + spec_level_cases(), "model_reads")
        levels, spec_levels = model[:len(LEVELS)], model[len(LEVELS):]

        progress("wait for the transistor read")
        finish_spice("transistor_read", read_process, folder, timeout=3000)
        transistors, instants = transistor_reads(folder, supply)
        access_error, latch_error, difference_error, rows = agreement(levels, transistors)
    except (BenchError, FitError, read_measure.MeasureError, subprocess.SubprocessError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    # report
    for m, t in rows:
        tag = f"{m['resistance'] / 1e3:.0f}k"
        print(f"# {tag}: model code {m['code']}, transistors code {t['code']}")
        print(f"model_access_ns_{tag} = {m['access_ns']:.4f}")
        print(f"transistor_access_ns_{tag} = {t['access_ns']:.4f}")
        print(f"model_latch_valid_ns_{tag} = {m['latch_valid_ns']:.4f}")
        print(f"transistor_latch_valid_ns_{tag} = {t['latch_valid_ns']:.4f}")
        for k in (1, 2, 3):
            print(f"model_ab{k}_mv_{tag} = {m[f'ab{k}_mv']:.3f}")
            print(f"transistor_ab{k}_mv_{tag} = {t[f'ab{k}_mv']:.3f}")
    correct = sum(read["code"] == read_measure.expected_code(read["resistance"]) for read in spec_levels)
    margin = min(min(abs(read[f"ab{k}_mv"]) for k in (1, 2, 3)) for read in spec_levels if read["code"] is not None) \
        if all(read["code"] is not None for read in spec_levels) else None
    print(f"access_error_pct = {access_error:.3f}")
    print(f"latch_valid_error_ns = {latch_error:.4f}")
    print(f"difference_error_pct = {difference_error:.3f}")
    print(f"spec_level_correct_reads = {correct}")
    if margin is None:
        print("# margin_mv not measured: a model read at the levels gave no VALID")
    else:
        print(f"margin_mv = {margin:.3f}")
    print(f"idd_10k_ua = {levels[0]['idd_ua']:.2f}")
    # sequencer delays at this corner and the transistor read's schedule
    for name, _, _, _, _ in SEQUENCER_EDGES:
        print(f"sequencer_{name.lower().removesuffix('_delay')}_ns = {parameters[name]:.4f}")
    print(f"sequencer_done_to_valid_ns = {parameters['VALID_DELAY']:.4f}")
    for k, read in enumerate(instants, 1):
        print(f"# transistor read {k} from SE, ns: " + ", ".join(f"{name} {value:.3f}" for name, value in read.items()))
    for name, value in latest_instants(instants).items():
        print(f"transistor_{name}_ns = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
