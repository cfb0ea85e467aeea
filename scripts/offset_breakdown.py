"""Offset breakdown by block"""

import argparse
import csv
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/nukta_sense.toml"
LIBRARY = ["bias_gen", "bitline_clamp", "column_mirror", "current_comparator", "integrating_capacitors_15u",
           "integrating_capacitors_7u5", "integrating_capacitors_3u75", "supply_decap"]
DRAWN = ["column_mirror", "current_comparator", "integrating_capacitors_15u", "integrating_capacitors_7u5",
         "integrating_capacitors_3u75"]
# The select devices are the array's cells, the subcircuit cell of the bench's array model.
BLOCKS = {
    "mirrors": ["column_mirror"],
    "clamps": ["bitline_clamp"],
    "bias_gen": ["bias_gen"],
    "comparators": ["current_comparator"],
    "capacitors": ["integrating_capacitors_15u", "integrating_capacitors_7u5", "integrating_capacitors_3u75"],
    "select": ["cell"],
}
SWITCHED = {"sg13_lv_nmos", "sg13_lv_pmos", "cap_cmim", "rppd"}
# Other kit devices carry mismatch too but have no switch known here, so they stop the rewrite.
KIT_PREFIXES = ("sg13_", "cap_", "rppd", "rhigh", "rsil", "npn13g2", "pnpmpa", "dantenna", "dpantenna")
IDEAL = set("rclvibegfh")
THRESHOLD_UA = 3.75
FIGURE = "offset_after_9k_ua"
DRIVER = "sg13g2_and2_1"
QUIET_DRIVER = "and2_without_mismatch"
STANDARD_CELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
BENCH_PIECES = ["offset.sp", "search_rows.inc", "fixture.inc", "column.inc", "dut_read_core.inc", "offset_search.inc"]


class BreakdownError(Exception):
    pass


def logical_lines(text):
    """Group physical lines into SPICE lines, each with its continuation lines."""
    groups = []
    for line in text.splitlines():
        if line.startswith("+") and groups:
            groups[-1].append(line)
        else:
            groups.append([line])
    return groups


def subcircuit_names(text):
    return {match.lower() for match in re.findall(r"^\s*\.subckt\s+(\S+)", text, re.M | re.I)}


def switch_off_mismatch(text, keep, known=()):
    """Append mm_ok=0 to each kit device instance that lies outside the subcircuits in keep."""
    keep = {name.lower() for name in keep}
    known = subcircuit_names(text) | {name.lower() for name in known}
    inside = None
    out = []
    for group in logical_lines(text):
        words = " ".join(line.lstrip("+") for line in group).split()
        first = words[0].lower() if words else ""
        if first == ".subckt":
            inside = words[1].lower()
        elif first == ".ends":
            inside = None
        elif first[:1] == "x":
            plain = [word for word in words[1:] if "=" not in word]
            if not plain:
                raise BreakdownError(f"instance without a model: {' '.join(words)}")
            model = plain[-1].lower()
            if model in SWITCHED:
                if inside not in keep:
                    if any(word.lower().startswith("mm_ok=") for word in words):
                        raise BreakdownError(f"instance already sets mm_ok: {' '.join(words)}")
                    group = group[:-1] + [group[-1].rstrip() + " mm_ok=0"]
            elif model.startswith(KIT_PREFIXES):
                raise BreakdownError(f"kit device {model} has no mismatch switch known: {' '.join(words)}")
            elif model not in known:
                raise BreakdownError(f"instance of unknown subcircuit {model}: {' '.join(words)}")
        elif first[:1] in IDEAL or first[:1] in ("*", ".", ""):
            pass
        else:
            raise BreakdownError(f"device that may carry mismatch: {' '.join(words)}")
        out.extend(group)
    return "\n".join(out) + "\n"


def read_netlist(path):
    path = Path(path)
    if not path.is_file():
        raise BreakdownError(f"netlist {path} is missing")
    text = path.read_text()
    if not subcircuit_names(text):
        raise BreakdownError(f"netlist {path} holds no subcircuit")
    return text


def driver_without_mismatch(pdk_root):
    """The kit's and2 for the word lines, renamed, with every device's mismatch off."""
    text = read_netlist(Path(pdk_root) / STANDARD_CELLS)
    match = re.search(rf"^\.subckt {DRIVER} .*?^\.ends[^\n]*$", text, re.M | re.S | re.I)
    if not match:
        raise BreakdownError(f"{DRIVER} is not in the kit's standard-cell netlist")
    body = match.group(0).replace(DRIVER, QUIET_DRIVER)
    return switch_off_mismatch(body, keep=())


def copy_bench(folder):
    """One copy of the deck, its pieces and the read core for every block of a breakdown."""
    folder.mkdir(parents=True, exist_ok=True)
    for name in BENCH_PIECES:
        source = ROOT / "benches" / name
        if not source.is_file():
            raise BreakdownError(f"{source} is missing")
        (folder / name).write_text(source.read_text())
    (folder / "read_core.spice").write_text(read_netlist(ROOT / "build" / "spice" / "read_core.spice"))
    return folder


def write_block(block, folder, sources, pdk_root, samples, bench):
    """Copies of the cells, the array and the deck for one block, and its configuration."""
    keep = BLOCKS[block]
    folder.mkdir(parents=True, exist_ok=True)
    for cell in LIBRARY:
        text = switch_off_mismatch(read_netlist(sources[cell]), keep)
        (folder / f"{cell}.spice").write_text(text)

    # Array model with its word-line drivers
    array = read_netlist(ROOT / "benches" / "array.spice")
    if not re.search(rf"\b{DRIVER}\b", array):
        raise BreakdownError(f"the array model has no {DRIVER} drivers")
    array = re.sub(rf"\b{DRIVER}\b", QUIET_DRIVER, array)
    array = switch_off_mismatch(array, keep, known=[QUIET_DRIVER])
    (folder / "array.spice").write_text(array + "\n" + driver_without_mismatch(pdk_root))

    # Deck with one search, after 9 kOhm
    deck = (bench / "offset.sp").read_text()
    pieces = os.path.relpath(bench, folder)
    replacements = [
        (".include ../build/spice/read_core.spice", f".include {pieces}/read_core.spice"),
        (".include search_rows.inc", f".include {pieces}/search_rows.inc"),
        (".include fixture.inc", f".include {pieces}/fixture.inc"),
        (".include dut_read_core.inc", f".include {pieces}/dut_read_core.inc"),
        (".include offset_search.inc", f".include {pieces}/offset_search.inc"),
        (" searches=2 search_reads=12 ", " searches=1 search_reads=12 "),
    ]
    for old, new in replacements:
        if deck.count(old) != 1:
            raise BreakdownError(f"benches/offset.sp does not hold '{old}' once")
        deck = deck.replace(old, new)
    (folder / "offset.sp").write_text(deck)

    relative = os.path.relpath(folder, ROOT)
    config = folder / "offset_breakdown.toml"
    config.write_text(f"""# Offset with the kit's mismatch on {block} alone
kind = "models"
kit = "ihp-sg13g2"

[models]
no_liberty = "the read path is an analog macro judged by its specification rows"

[library]
cells = [{", ".join(f'"{cell}"' for cell in LIBRARY)}]
netlist = "{relative}/{{cell}}.spice"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[bench]]
name = "offset"
deck = "{relative}/offset.sp"

# Each sample is listed, and the breakdown takes its sigma over them. The limits are the
# search's own range, half to 1.5 times the start cell, so the row lists and never judges.
[[spec]]
name = "offset_{block}"
figure = "offset.{FIGURE}"
min = -1.9
max = 1.9
unit = "uA"
about = "Offset at 3.75 uA after 9 kOhm with the kit's mismatch on {block} alone, each sample"
samples = {samples}
""")
    return config


def sample_values(values_csv, row, samples):
    """Each sample's figure of one row from a run's spec/values.csv."""
    path = Path(values_csv)
    if not path.is_file():
        raise BreakdownError(f"{path} is missing")
    values = []
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if not reader.fieldnames or not {"row", "value"} <= set(reader.fieldnames):
            raise BreakdownError(f"{path} has no row and value columns")
        for line in reader:
            if line["row"] != row:
                continue
            try:
                values.append(float(line["value"]))
            except (TypeError, ValueError):
                raise BreakdownError(f"{path}: unreadable value {line['value']!r} of {row}") from None
    if len(values) != samples:
        raise BreakdownError(f"{path}: {len(values)} values of {row} against {samples} samples")
    return values


def sigma(values):
    mean = sum(values) / len(values)
    return mean, math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", default="build/breakdown/runs", help="folder for the signoff runs")
    parser.add_argument("--samples", type=int, default=12)
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--blocks", nargs="*", default=list(BLOCKS), choices=list(BLOCKS))
    parser.add_argument("--schematic", action="store_true", help="the drawn cells from their schematics too")
    parser.add_argument("--report-only", action="store_true", help="the table from runs already made")
    args = parser.parse_args()
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    runs = Path(args.runs).resolve()
    build = ROOT / "build" / "breakdown"
    try:
        # Netlists: extracted for the drawn cells, schematics for the rest
        sources = {cell: ROOT / "build" / "spice" / f"{cell}.spice" for cell in LIBRARY}
        if not args.schematic and not args.report_only:
            extracted = build / "extracted"
            print(f"extracting {', '.join(DRAWN)} into {extracted}", flush=True)
            result = subprocess.run(["signoff", "extract", CONFIG, *DRAWN, "-j", str(args.jobs), "--to",
                                     str(extracted), "--out", str(runs / "extract")], cwd=ROOT)
            if result.returncode != 0:
                raise BreakdownError("signoff extract failed")
            sources.update({cell: extracted / f"{cell}.spice" for cell in DRAWN})

        # Every block's copies first, from one copy of the bench, so that all blocks run alike
        configs = {}
        if not args.report_only:
            bench = copy_bench(build / "bench")
            for block in args.blocks:
                configs[block] = write_block(block, build / block, sources, pdk_root, args.samples, bench)

        table = []
        for block in args.blocks:
            out = runs / block
            if not args.report_only:
                config = configs[block]
                print(f"{block}: mismatch on {', '.join(BLOCKS[block])} alone, {args.samples} samples", flush=True)
                result = subprocess.run(["signoff", "sim", os.path.relpath(config, ROOT), "offset", "--corner",
                                         "tt", "--samples", str(args.samples), "-j", str(args.jobs), "--out",
                                         str(out)], cwd=ROOT)
                if result.returncode != 0:
                    raise BreakdownError(f"signoff sim of {block} failed")
            values = sample_values(out / "spec" / "values.csv", f"offset_{block}", args.samples)
            mean, spread = sigma(values)
            table.append((block, mean, spread))
            print(f"{block}: mean {mean:+.4f} uA, sigma {spread:.4f} uA", flush=True)
    except BreakdownError as error:
        print(f"offset breakdown: {error}", file=sys.stderr)
        return 1

    source = "schematics" if args.schematic else "extracted drawn cells, other blocks from schematics"
    lines = [f"Offset after 9 kOhm at tt, {args.samples} samples a block ({source})", "",
             "| Block | Mean (uA) | Sigma (uA) | Sigma (% of 3.75 uA) |", "|---|---|---|---|"]
    for block, mean, spread in table:
        lines.append(f"| {block} | {mean:+.4f} | {spread:.4f} | {100 * spread / THRESHOLD_UA:.2f} |")
    total = math.sqrt(sum(spread ** 2 for _, _, spread in table))
    lines.append(f"| root sum of squares | | {total:.4f} | {100 * total / THRESHOLD_UA:.2f} |")
    report = "\n".join(lines) + "\n"
    runs.mkdir(parents=True, exist_ok=True)
    (runs / "breakdown.md").write_text(report)
    print(report)
    return 0


if __name__ == "__main__":
    sys.exit(main())
