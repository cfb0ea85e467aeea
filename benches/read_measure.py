"""Read bench measurement"""

import os
import re
import sys

import numpy as np

THRESHOLDS_UA = (15.0, 7.5, 3.75)
VREF = 0.2
ROWS = 16
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3,
            "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
# The decks write the integrating nodes named by the device under test as a1 to b3.
SIGNALS = ("vdd", "se", "latch", "hold", "valid", "d0", "d1", "bl",
           "a1", "b1", "a2", "b2", "a3", "b3")
TIMING = ("tfirst", "tread", "reads")


class MeasureError(Exception):
    pass


def spice_number(text):
    """Value of a SPICE number such as 44k, 1.5meg or 2e-9."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpf])?[a-zA-Z]*",
                         text.strip().lower())
    if not match:
        raise MeasureError(f"not a SPICE number: {text!r}")
    scale = SUFFIXES.get(match.group(2), 1.0)
    return float(match.group(1)) * scale


def expected_code(resistance):
    """Thermometer count of the thresholds above the cell current."""
    current_ua = VREF / resistance * 1e6
    return sum(current_ua < threshold for threshold in THRESHOLDS_UA)


def deck_params(deck_path):
    """Plain numeric .param values of the deck that ran."""
    try:
        with open(deck_path) as deck:
            text = deck.read()
    except OSError as error:
        raise MeasureError(f"cannot read the deck {deck_path}: {error}")
    values = {}
    for line in text.splitlines():
        if not line.lower().startswith(".param"):
            continue
        for name, value in re.findall(r"\b(\w+)\s*=\s*([^\s{}]+)", line):
            if re.fullmatch(r"r\d+|" + "|".join(TIMING), name, re.IGNORECASE):
                values[name.lower()] = spice_number(value)
    return values


def read_plan(deck_path):
    """Resistances of the rows read, r1 to r<reads>, from the deck that ran, in read order."""
    values = deck_params(deck_path)
    missing = [f"r{k}" for k in range(1, ROWS + 1) if f"r{k}" not in values]
    if "reads" not in values:
        missing.append("reads")
    if missing:
        raise MeasureError(f"the deck sets no {', '.join(missing)}")
    count = values["reads"]
    if count != int(count) or not 1 <= count <= ROWS:
        raise MeasureError(f"the deck's reads={count:g} is not a row count from 1 to {ROWS}")
    return [values[f"r{k}"] for k in range(1, int(count) + 1)]


def planned_stop(deck_path):
    """End of the transient that the deck asked for, tfirst + reads x tread."""
    values = deck_params(deck_path)
    missing = [name for name in TIMING if name not in values]
    if missing:
        raise MeasureError(f"the deck sets no {', '.join(missing)}")
    return values["tfirst"] + values["reads"] * values["tread"]


def check_complete(waves, stop):
    """Refuse a transient that ended before its planned stop."""
    reached = waves["time"][-1]
    if reached < stop - 1e-12:
        raise MeasureError(f"the transient stopped at {reached * 1e9:.3f} ns, before {stop * 1e9:.3f} ns")


def load_waveforms(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            data = np.loadtxt(handle, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"cannot read waveforms {path}: {error}")
    names = [re.sub(r"^v\((?:xdut\.)?(.*)\)$", r"\1", name.lower()) for name in header]
    if not names or names[0] != "time" or data.shape[1] != len(names) or data.shape[0] < 2:
        raise MeasureError(f"{path} is not a wrdata table with a time column")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path} holds values that are not finite numbers")
    waves = {name: data[:, k] for k, name in enumerate(names)}
    missing = [name for name in SIGNALS if name not in waves]
    if missing:
        raise MeasureError(f"{path} lacks {', '.join(missing)}")
    if np.any(np.diff(waves["time"]) < 0):
        raise MeasureError(f"{path} has time running backwards")
    return waves


def crossings(time, value, level, rising):
    """Times where value crosses level in one direction, linearly interpolated."""
    above = value > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def value_at(time, value, instant):
    return float(np.interp(instant, time, value))


def logic_crossings(waves, name, rising):
    """Crossings of a logic signal through half the local supply."""
    return crossings(waves["time"], waves[name] - 0.5 * waves["vdd"], 0.0, rising)


def largest_excursion(time, value, level, begin, end):
    """Largest |value - level| from begin to end, both ends interpolated."""
    inside = value[(time > begin) & (time < end)]
    ends = np.array([value_at(time, value, begin), value_at(time, value, end)])
    return float(np.max(np.abs(np.concatenate([inside, ends]) - level)))


def measure_reads(waves, resistances):
    """Code, access time, A - B, bitline error and bitline window of every read."""
    time = waves["time"]
    # SE keeps pulsing, so the rise that would start the next read can fall on the last point.
    starts = logic_crossings(waves, "se", True)
    starts = starts[starts < time[-1] - 1e-9]
    if len(starts) != len(resistances):
        raise MeasureError(f"{len(starts)} SE rises for {len(resistances)} planned reads")
    ends = list(starts[1:]) + [time[-1]]
    latch_rises = logic_crossings(waves, "latch", True)
    hold_falls = logic_crossings(waves, "hold", False)
    valid_rises = logic_crossings(waves, "valid", True)
    reads = []
    for number, (start, end, resistance) in enumerate(zip(starts, ends, resistances), 1):
        result = {"number": number, "resistance": resistance,
                  "expected": expected_code(resistance), "code": None, "access_ns": None}
        latch = [t for t in latch_rises if start < t < end]
        if not latch:
            reads.append(result)
            continue
        latch = latch[0]
        result["latch_ns"] = (latch - start) * 1e9
        result["latch_valid_ns"] = None
        for k in (1, 2, 3):
            difference = value_at(time, waves[f"a{k}"] - waves[f"b{k}"], latch)
            result[f"ab{k}_mv"] = difference * 1e3
        result["bitline_error_mv"] = abs(value_at(time, waves["bl"], latch) - VREF) * 1e3

        # Integration window, from HOLD falling to LATCH rising, with HOLD still low at LATCH
        hold = [t for t in hold_falls if start < t < latch]
        hold_low = value_at(time, waves["hold"], latch) < 0.5 * value_at(time, waves["vdd"], latch)
        if hold and hold_low:
            result["window_ns"] = (latch - hold[-1]) * 1e9
            result["bitline_window_mv"] = largest_excursion(time, waves["bl"], VREF, hold[-1], latch) * 1e3

        valid = [t for t in valid_rises if latch < t < end]
        if valid:
            instant = valid[0]
            half = 0.5 * value_at(time, waves["vdd"], instant)
            bits = [value_at(time, waves[name], instant) > half for name in ("d1", "d0")]
            result["code"] = 2 * bits[0] + bits[1]
            result["access_ns"] = (instant - start) * 1e9
            result["latch_valid_ns"] = (instant - latch) * 1e9
        reads.append(result)
    return reads


def summary(reads):
    """Figures over all reads; access_ns only where every read gave VALID."""
    figures = {"correct_reads": sum(read["code"] == read["expected"] for read in reads)}
    errors = [read["bitline_error_mv"] for read in reads if "bitline_error_mv" in read]
    if len(errors) == len(reads):
        figures["bitline_error_mv"] = max(errors)
    windows = [read["bitline_window_mv"] for read in reads if "bitline_window_mv" in read]
    if len(windows) == len(reads):
        figures["bitline_window_mv"] = max(windows)
    if all(read["access_ns"] is not None for read in reads):
        figures["access_ns"] = max(read["access_ns"] for read in reads)
        figures["latch_valid_ns"] = max(read["latch_valid_ns"] for read in reads)
    return figures


def report(reads, figures, out=sys.stdout):
    for read in reads:
        tag = f"read_{read['number']:02d}"
        code = "none" if read["code"] is None else read["code"]
        print(f"# {tag} {read['resistance'] / 1e3:.2f} kOhm expected {read['expected']} read {code}", file=out)
        if read["code"] is not None:
            print(f"{tag}_code = {read['code']}", file=out)
            print(f"{tag}_access_ns = {read['access_ns']:.4f}", file=out)
            print(f"{tag}_latch_valid_ns = {read['latch_valid_ns']:.4f}", file=out)
        for k in (1, 2, 3):
            if f"ab{k}_mv" in read:
                print(f"{tag}_ab{k}_mv = {read[f'ab{k}_mv']:.3f}", file=out)
        if "bitline_window_mv" in read:
            print(f"{tag}_bitline_window_mv = {read['bitline_window_mv']:.3f}", file=out)
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}", file=out)
    missing = [name for name in ("bitline_error_mv", "access_ns", "latch_valid_ns") if name not in figures]
    for name in missing:
        print(f"# {name} not measured: a read gave no LATCH or VALID edge", file=out)
    if "bitline_window_mv" not in figures:
        print("# bitline_window_mv not measured: a read gave no HOLD fall before its LATCH rise", file=out)


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    try:
        deck = os.path.join(folder, "run.sp")
        resistances = read_plan(deck)
        waves = load_waveforms(os.path.join(folder, "read.txt"))
        check_complete(waves, planned_stop(deck))
        reads = measure_reads(waves, resistances)
    except MeasureError as error:
        print(f"read_measure: {error}", file=sys.stderr)
        return 1
    report(reads, summary(reads))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
