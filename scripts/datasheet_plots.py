#!/usr/bin/env python3
"""Datasheet plots

Draws the datasheet's curves from the runs that made its figures:

    read_tt.png          one read at tt: integrating nodes, LATCH and VALID (signoff run, read bench)
    access_corners.png   access time at each corner (signoff run, access_time row)
    offset_histogram.png offset at 3.75 uA of the 30 mismatch samples (signoff run, offset bench)
    error_rate.png       model code error rate against the cell spread (make error-rate)

    python3 scripts/datasheet_plots.py [--signoff-run DIR] [--error-rate CSV] --out doc
"""

import argparse
import csv
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import read_measure  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot", "sf_hot", "fs_cold")
OFFSET_LINE = re.compile(r"^offset_3u75_ua\s*=\s*(\S+)\s*$", re.M)


class PlotError(Exception):
    pass


def progress(message):
    print(f"plots: {message}", file=sys.stderr, flush=True)


# Inputs

def row_values(values_csv, row):
    """Figure of one row at each corner, from signoff's spec/values.csv."""
    try:
        with open(values_csv) as handle:
            table = list(csv.DictReader(handle))
    except OSError as error:
        raise PlotError(f"cannot read {values_csv}: {error}")
    values = {}
    for line in table:
        if line.get("row") != row:
            continue
        try:
            values[line["where"]] = float(line["value"])
        except (KeyError, TypeError, ValueError):
            raise PlotError(f"{values_csv}: row {row} has a garbled line {line}")
    if not values:
        raise PlotError(f"{values_csv} has no row {row}")
    return values


def offset_samples(offset_folder):
    """Offset of each sample folder tt_sample_N, None where the sample gave no figure."""
    folders = sorted(Path(offset_folder).glob("tt_sample_*"), key=lambda p: int(p.name.rsplit("_", 1)[1]))
    if not folders:
        raise PlotError(f"{offset_folder} holds no sample folders")
    samples = {}
    for folder in folders:
        log = folder / "run.log"
        if not log.is_file():
            raise PlotError(f"{log} is missing")
        found = OFFSET_LINE.findall(log.read_text())
        number = int(folder.name.rsplit("_", 1)[1])
        if not found:
            samples[number] = None
            continue
        try:
            samples[number] = float(found[-1])
        except ValueError:
            raise PlotError(f"{log}: offset_3u75_ua = {found[-1]!r} is not a number")
    return samples


def error_rates(path):
    """{level: [(sigma, rate), ...]} from the error_rate.csv of make error-rate."""
    try:
        lines = [line for line in Path(path).read_text().splitlines() if line and not line.startswith("#")]
    except OSError as error:
        raise PlotError(f"cannot read {path}: {error}")
    if not lines or lines[0] != "level_ohm,sigma,error_rate":
        raise PlotError(f"{path} lacks its header line")
    rates = {}
    for line in lines[1:]:
        try:
            level, sigma, rate = (float(word) for word in line.split(","))
        except ValueError:
            raise PlotError(f"{path}: garbled line {line!r}")
        rates.setdefault(level, []).append((sigma, rate))
    if not rates:
        raise PlotError(f"{path} holds no rates")
    return rates


# Plots

def figure(width=5.0, height=3.0):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, axes = plt.subplots(figsize=(width, height), dpi=100)
    return plt, fig, axes


def plot_read(run_folder, number, out):
    deck = run_folder / "run.sp"
    waves = read_measure.load_waveforms(run_folder / "read.txt")
    resistances = read_measure.read_plan(deck)
    reads = read_measure.measure_reads(waves, resistances)
    read = reads[number - 1]
    starts = read_measure.logic_crossings(waves, "se", True)
    start = starts[number - 1]
    window = (waves["time"] >= start - 1e-9) & (waves["time"] <= start + 26e-9)
    time = (waves["time"][window] - start) * 1e9
    plt, fig, axes = figure(6.0, 3.6)
    for k, colour in zip((1, 2, 3), ("tab:blue", "tab:orange", "tab:green")):
        axes.plot(time, waves[f"a{k}"][window], color=colour, label=f"A{k}")
        axes.plot(time, waves[f"b{k}"][window], color=colour, linestyle="--", label=f"B{k}")
    axes.plot(time, waves["latch"][window], color="black", linewidth=0.8, label="LATCH")
    axes.plot(time, waves["valid"][window], color="tab:red", linewidth=0.8, label="VALID")
    axes.set_xlabel("time from SE (ns)")
    axes.set_ylabel("V")
    axes.set_title(f"Read of {read['resistance'] / 1e3:.0f} kOhm at tt, code {read['code']}, "
                   f"access {read['access_ns']:.2f} ns", fontsize=9)
    axes.legend(fontsize=7, ncol=4, loc="upper left")
    fig.tight_layout()
    fig.savefig(out)
    plt.close(fig)


def plot_access(values, limit, out):
    plt, fig, axes = figure()
    corners = [corner for corner in CORNERS if corner in values]
    axes.bar(corners, [values[corner] for corner in corners], color="tab:blue")
    axes.axhline(limit, color="tab:red", linestyle="--", label=f"limit {limit:g} ns")
    for k, corner in enumerate(corners):
        axes.text(k, values[corner] + 0.2, f"{values[corner]:.2f}", ha="center", fontsize=8)
    axes.set_ylabel("SE to VALID (ns)")
    axes.set_ylim(0, limit * 1.15)
    axes.set_title("Access time, slowest of 16 reads", fontsize=9)
    axes.legend(fontsize=8, loc="lower right")
    fig.tight_layout()
    fig.savefig(out)
    plt.close(fig)


def plot_offset(samples, out):
    values = np.array([value for value in samples.values() if value is not None])
    if len(values) < 2:
        raise PlotError("fewer than two offset samples gave a figure")
    mean, sigma = values.mean(), values.std(ddof=1)
    plt, fig, axes = figure()
    axes.hist(values, bins=np.arange(-0.8, 0.45, 0.05), color="tab:blue", edgecolor="white")
    for bound in (-0.4, 0.4):
        axes.axvline(bound, color="tab:red", linestyle="--")
    axes.set_xlabel("offset at 3.75 uA, referred to the cell current (uA)")
    axes.set_ylabel("samples")
    axes.set_title(f"{len(values)} of {len(samples)} samples: mean {mean:+.3f} uA, sigma {sigma:.3f} uA", fontsize=9)
    fig.tight_layout()
    fig.savefig(out)
    plt.close(fig)


def plot_error_rate(rates, out):
    plt, fig, axes = figure()
    for level in sorted(rates):
        points = sorted(rates[level])
        axes.plot([100 * s for s, _ in points], [100 * r for _, r in points], marker="o",
                  label=f"{level / 1e3:.0f} kOhm")
    axes.set_xlabel("cell spread, sigma of ln R (%)")
    axes.set_ylabel("code error rate (%)")
    axes.set_title("Model, 20000 reads a point, offsets from the offset runs", fontsize=9)
    axes.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(out)
    plt.close(fig)


def main():
    parser = argparse.ArgumentParser(description="Datasheet plots")
    parser.add_argument("--signoff-run", type=Path, default=ROOT / "build/signoff/nukta_sense",
                        help="folder of a signoff run of signoff/nukta_sense.toml")
    parser.add_argument("--error-rate", type=Path,
                        default=ROOT / "build/error_rate/spec/error_rate/tt/error_rate.csv")
    parser.add_argument("--read", type=int, default=1, help="read of the read bench to draw")
    parser.add_argument("--out", type=Path, required=True)
    arguments = parser.parse_args()
    spec = arguments.signoff_run / "spec"
    try:
        arguments.out.mkdir(parents=True, exist_ok=True)
        progress("read at tt")
        plot_read(spec / "read/tt", arguments.read, arguments.out / "read_tt.png")
        progress("access time over the corners")
        plot_access(row_values(spec / "values.csv", "access_time"), 25.0, arguments.out / "access_corners.png")
        progress("offset histogram")
        plot_offset(offset_samples(spec / "offset"), arguments.out / "offset_histogram.png")
        progress("code error rate")
        plot_error_rate(error_rates(arguments.error_rate), arguments.out / "error_rate.png")
    except (PlotError, read_measure.MeasureError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
