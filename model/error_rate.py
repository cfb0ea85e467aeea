"""Code error rate of the model over cell resistance spreads"""

import sys

import numpy as np

from read_measure import expected_code

LEVELS = (10e3, 20e3, 40e3, 80e3)
SPREADS = (0.02, 0.04, 0.06, 0.08, 0.10)
READS = 20000
SEED = 20261220
# Sigma of the threshold offset referred to the cell current, at 15, 7.5 and 3.75 uA, from
# the offset searches on the extracted core: make thresholds on 5eaa512 for 15 and 7.5 uA,
# and the offset bench of the CI run on 2d3e130 for 3.75 uA. Their means are left out,
# because the model's comparators carry their own systematic offset from the block runs.
OFFSET_SIGMAS = (0.247e-6, 0.251e-6, 0.161e-6)


def draw_cases(level, spread, reads, generator):
    """Log-normal cells around one level with the threshold offsets drawn for each read."""
    resistances = level * np.exp(spread * generator.standard_normal(reads))
    offsets = generator.standard_normal((reads, 3)) * np.asarray(OFFSET_SIGMAS)
    return [(float(r), *map(float, o)) for r, o in zip(resistances, offsets)]


def error_rate(reads, level):
    """Share of reads whose code differs from the level's own code.

    A cell far enough out in the spread crosses a threshold, and its code then counts as
    an error against the level it was written to, since that is what the host would see.
    """
    if not reads:
        raise ValueError("no reads to count")
    wanted = expected_code(level)
    missing = [read for read in reads if read["code"] is None]
    if missing:
        raise ValueError(f"{len(missing)} model reads gave no VALID")
    return sum(read["code"] != wanted for read in reads) / len(reads)


def run(folder, binary, model_reads):
    generator = np.random.default_rng(SEED)
    rows = []
    for level in LEVELS:
        for spread in SPREADS:
            cases = draw_cases(level, spread, READS, generator)
            print(f"error rate: {level / 1e3:.0f} kOhm at {spread:.0%} sigma, {READS} reads", file=sys.stderr, flush=True)
            reads = model_reads(folder, binary, cases, f"error_rate_{level / 1e3:.0f}k_{spread * 100:.0f}")
            rows.append((level, spread, error_rate(reads, level)))
    with open(folder / "error_rate.csv", "w") as table:
        table.write("# Code error rate of the model (model/error_rate.py)\nlevel_ohm,sigma,error_rate\n")
        for level, spread, rate in rows:
            table.write(f"{level:.0f},{spread:.3f},{rate:.6f}\n")
    for level, spread, rate in rows:
        print(f"error_rate_pct_{level / 1e3:.0f}k_{spread * 100:.0f} = {rate * 100:.3f}")
    for spread in SPREADS:
        worst = max(rate for _, s, rate in rows if s == spread)
        print(f"worst_error_rate_pct_{spread * 100:.0f} = {worst * 100:.3f}")
    return 0
