#!/usr/bin/env python3
"""Supply ripple waveforms for the ripple bench

Writes one PWL supply source per ripple phase (0, 90, 180 and 270 degrees), each
selected by ngspice's .if on ripple_phase, so that a run places only its own
PWL's breakpoints. The ripple is a 100 mVpp 50 MHz square whose edges are
200 ps ramps at all times, and it moves only on a plateau.

Ripple edges, times from the read's SE edge:
- A near-threshold read (cell current within 30 % of a threshold) gets one edge
  centred at LATCH + offset, where LATCH is the CLK edge 19.7 ns after SE that
  raises it. LATCH itself rises 0.16 to 0.35 ns after that edge over the
  corners, so the offsets sweep 0 to 1.4 ns in 0.2 ns steps over these reads,
  covering at least the first nanosecond of every decision. They rotate by two
  steps from phase to phase, and the phase sets the edge's polarity, so over the
  four runs each such read meets four offsets and both polarities, and each
  comparator meets all eight offsets.
- Every other read keeps the square at the run's phase while the read runs
  (2.2 to 24.7 ns after SE, from the word-line rise to the decisions): at
  phase p the square rises at p / 360 x 20 ns after SE, modulo 20 ns.
- Between these edges the square runs at 10 ns half periods, and one plateau
  per gap is stretched or shrunk (never below 9 ns) to meet the next fixed edge.
"""

import argparse
import re
import sys
from pathlib import Path

AMPLITUDE = 0.1
HALF_PERIOD = 10e-9
RAMP = 200e-12
MIN_SPACING = 9e-9
LATCH_AFTER_SE = 19.7e-9
READ_WINDOW = (2.2e-9, 24.7e-9)
OFFSETS = tuple(step * 0.2e-9 for step in range(8))
PHASES = (0, 90, 180, 270)
RISING = {0: True, 90: False, 180: False, 270: True}
THRESHOLDS_UA = (15.0, 7.5, 3.75)
NEAR_FRACTION = 0.30
VREF = 0.2
ROWS = 16
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3,
            "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class RippleError(Exception):
    pass


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpf])?",
                         text.strip().lower())
    if not match:
        raise RippleError(f"not a SPICE number: {text!r}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def read_params(paths):
    """Plain numeric .param values of the given decks."""
    values = {}
    for path in paths:
        try:
            text = Path(path).read_text()
        except OSError as error:
            raise RippleError(f"cannot read {path}: {error}")
        for line in text.splitlines():
            if line.lower().startswith(".param"):
                for name, value in re.findall(r"\b(\w+)\s*=\s*([^\s{}]+)", line):
                    values[name.lower()] = value
    return values


def schedule(values):
    """First SE instant, read period and row resistances from the parameters."""
    try:
        first = spice_number(values["tfirst"])
        period = spice_number(values["tread"])
        reads = int(spice_number(values["reads"]))
        resistances = [spice_number(values[f"r{k}"]) for k in range(1, reads + 1)]
    except KeyError as error:
        raise RippleError(f"the plan sets no {error.args[0]}")
    if reads < 1 or reads > ROWS or period <= 0 or first <= 0:
        raise RippleError("the plan's timing is out of range")
    return first, period, resistances


def near_threshold(resistance):
    current_ua = VREF / resistance * 1e6
    return any(abs(current_ua - threshold) <= NEAR_FRACTION * threshold for threshold in THRESHOLDS_UA)


def fixed_edges(phase, first, period, resistances):
    """(time, rising, read) of every edge the plan fixes, and the near reads' offsets."""
    edges, sweep = [], []
    near_count = 0
    phase_index = PHASES.index(phase)
    origin = phase / 360 * 2 * HALF_PERIOD
    for number, resistance in enumerate(resistances, 1):
        start = first + (number - 1) * period
        if near_threshold(resistance):
            offset = OFFSETS[(near_count + 2 * phase_index) % len(OFFSETS)]
            edges.append((start + LATCH_AFTER_SE + offset, RISING[phase], number))
            sweep.append((number, offset, RISING[phase]))
            near_count += 1
            continue
        k = 0
        while origin + k * HALF_PERIOD <= READ_WINDOW[1] + 1e-15:
            instant = origin + k * HALF_PERIOD
            if instant >= READ_WINDOW[0] - 1e-15:
                edges.append((start + instant, k % 2 == 0, number))
            k += 1
        k = -1
        while origin + k * HALF_PERIOD >= READ_WINDOW[0] - 1e-15:
            edges.append((start + origin + k * HALF_PERIOD, k % 2 == 0, number))
            k -= 1
    edges.sort()
    return edges, sweep


def fill(edges, stop):
    """All edges (time, rising): fixed ones joined by 10 ns half periods."""
    if not edges:
        raise RippleError("no fixed edges")
    out = []
    instant, rising = edges[0][0], edges[0][1]
    while instant - HALF_PERIOD > RAMP:
        instant -= HALF_PERIOD
        rising = not rising
    while instant < edges[0][0] - 1e-15:
        out.append((instant, rising))
        instant += HALF_PERIOD
        rising = not rising
    for (t1, p1, _), (t2, p2, read) in zip(edges, edges[1:]):
        out.append((t1, p1))
        gap = t2 - t1
        # Intervals between the two edges: their parity follows the polarities.
        count = 2 if p1 == p2 else 1
        if gap - (count - 1) * HALF_PERIOD < MIN_SPACING:
            raise RippleError(f"no room for an edge of read {read}: {gap * 1e9:.2f} ns from the edge before")
        while gap - (count + 1) * HALF_PERIOD >= MIN_SPACING:
            count += 2
        stretched = gap - (count - 1) * HALF_PERIOD
        instant, rising = t1 + stretched, not p1
        for _ in range(count - 1):
            out.append((instant, rising))
            instant += HALF_PERIOD
            rising = not rising
    instant, rising = edges[-1][0], edges[-1][1]
    out.append((instant, rising))
    while instant + HALF_PERIOD < stop:
        instant += HALF_PERIOD
        rising = not rising
        out.append((instant, rising))
    return out


def pwl_points(edges):
    """(time, level) corners, level +1 high and -1 low, ramps centred on each edge."""
    level = -1 if edges[0][1] else 1
    points = [(0.0, level)]
    for instant, rising in edges:
        new = 1 if rising else -1
        if new == level:
            raise RippleError(f"two edges of the same polarity at {instant * 1e9:.3f} ns")
        points.append((instant - RAMP / 2, level))
        points.append((instant + RAMP / 2, new))
        level = new
    return points


def check(points):
    """Edges 200 ps, amplitude 100 mVpp, edges at least 9 ns apart."""
    times = [t for t, _ in points]
    if any(b <= a for a, b in zip(times, times[1:])):
        raise RippleError("the PWL's time does not rise")
    edges = []
    for (t1, v1), (t2, v2) in zip(points, points[1:]):
        if v1 != v2:
            if abs(t2 - t1 - RAMP) > 1e-15:
                raise RippleError(f"an edge at {t1 * 1e9:.3f} ns is not {RAMP * 1e12:.0f} ps")
            edges.append((t1 + t2) / 2)
    if any(b - a < MIN_SPACING - 1e-15 for a, b in zip(edges, edges[1:])):
        raise RippleError("two ripple edges are closer than 9 ns")
    return edges


def ripple(phase, first, period, resistances):
    """PWL corners and the near reads' (read, offset, rising) for one phase."""
    edges, sweep = fixed_edges(phase, first, period, resistances)
    stop = first + len(resistances) * period
    points = pwl_points(fill(edges, stop))
    check(points)
    return points, sweep


def number(value):
    return f"{value * 1e9:.4f}".rstrip("0").rstrip(".") + "n"


def source(points, indent="+ "):
    levels = {1: "{ripple_high}", -1: "{ripple_low}"}
    words = [f"{number(t) if t else '0'} {levels[v]}" for t, v in points]
    lines = ["vsupply supply 0 pwl("]
    for index in range(0, len(words), 6):
        lines.append(indent + " ".join(words[index:index + 6]))
    lines[-1] += ")"
    return lines


def render(plan, fixture):
    first, period, resistances = schedule(read_params([plan, fixture]))
    lines = ["* Supply with 100 mVpp 50 MHz square ripple through the fixture's 5 Ohm",
             f"* Generated by scripts/ripple_pwl.py from {plan} and {fixture}. Do not edit.",
             "* Near-threshold reads get one edge centred at LATCH + offset (the CLK edge SE + 19.7 ns).",
             f".param ripple_high={{vdd + {AMPLITUDE / 2}}} ripple_low={{vdd - {AMPLITUDE / 2}}}"]
    for index, phase in enumerate(PHASES):
        points, sweep = ripple(phase, first, period, resistances)
        lines.append(f".{'if' if index == 0 else 'elseif'} (ripple_phase == {phase})")
        for read, offset, rising in sweep:
            lines.append(f"* read {read}: {'rising' if rising else 'falling'} edge at LATCH + {offset * 1e9:.1f} ns")
        lines += source(points)
    lines += [".else",
              "* Any other phase has no waveform: the supply stays at 0 V and every read fails.",
              "vsupply supply 0 0",
              ".endif"]
    return "\n".join(lines) + "\n"


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--plan", default="benches/read_plan.inc")
    parser.add_argument("--fixture", default="benches/fixture.inc")
    parser.add_argument("-o", "--output", required=True)
    args = parser.parse_args(argv[1:])
    try:
        text = render(args.plan, args.fixture)
    except RippleError as error:
        print(f"ripple_pwl: {error}", file=sys.stderr)
        return 1
    Path(args.output).write_text(text)
    print(f"ripple_pwl: wrote {args.output}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
