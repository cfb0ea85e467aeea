"""Model parameter fits from block simulations"""

import math
import re

import numpy as np


class FitError(Exception):
    pass


def read_wrdata(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            header = [word.lower() for word in handle.readline().split()]
            data = np.loadtxt(handle, ndmin=2)
    except (OSError, ValueError) as error:
        raise FitError(f"cannot read {path}: {error}")
    if not header or header[0] != "time" or data.ndim != 2 or data.shape[1] != len(header) or data.shape[0] < 2:
        raise FitError(f"{path} is not a wrdata table with a time column")
    columns = {"time": data[:, 0]}
    for name in names:
        if name.lower() not in header:
            raise FitError(f"{path} lacks {name}")
        columns[name] = data[:, header.index(name.lower())]
    if np.any(np.diff(columns["time"]) < 0):
        raise FitError(f"{path} has time running backwards")
    return columns


def crossing(time, value, level, rising, start, stop):
    """First crossing of level in one direction between start and stop, interpolated."""
    inside = (time >= start) & (time <= stop)
    index = np.nonzero(inside)[0]
    if len(index) < 2:
        return None
    t, v = time[index], value[index]
    above = v > level
    edges = np.nonzero((~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:]))[0]
    if len(edges) == 0:
        return None
    k = edges[0]
    return float(t[k] + (level - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k]))


def clamp_fit(references, bitlines, currents, resistances):
    """Clamp error, its slope against current and the select resistance.

    The model takes BL = VREF + error + slope x I and I = BL / (R + R_select).
    """
    bitlines, currents, resistances = (np.asarray(x, float) for x in (bitlines, currents, resistances))
    if len(currents) < 3 or np.any(currents <= 0) or np.any(resistances <= 0):
        raise FitError("the clamp fit needs three or more positive currents and resistances")
    slope, error = np.polyfit(currents, bitlines - references, 1)
    select = bitlines / currents - resistances
    return {"CLAMP_ERROR": float(error), "CLAMP_SLOPE": float(slope),
            "SELECT_RESISTANCE": float(np.mean(select))}


def settle_fit(time, copy, final):
    """Pre-bias and time constant of a copy settling to its final value.

    Fits copy = final + (prebias - final) x exp(-time / tau) by least squares, with time
    counted from PRECHARGE falling. Returns (prebias, tau).
    """
    from scipy.optimize import curve_fit

    time, copy = np.asarray(time, float), np.asarray(copy, float)
    if len(time) < 4 or not np.all(np.isfinite(copy)):
        raise FitError("the settling fit needs four or more finite points")
    scale = max(abs(final), 1e-12)

    def step(t, prebias, tau):
        return (final + (prebias - final) * np.exp(-t / tau)) / scale

    try:
        (prebias, tau), _ = curve_fit(step, time, copy / scale, p0=(copy[0], 0.3 * (time[-1] - time[0])),
                                      bounds=((-10 * scale, 1e-12), (10 * scale, 1e-6)))
    except (RuntimeError, ValueError) as error:
        raise FitError(f"the settling fit did not converge: {error}")
    return float(prebias), float(tau)


def tau_fit(currents, taus, reference_current):
    """Power law tau = tau_ref x (I / I_ref) ^ -exponent through the measured points."""
    currents, taus = np.asarray(currents, float), np.asarray(taus, float)
    if len(currents) < 2 or np.any(currents <= 0) or np.any(taus <= 0):
        raise FitError("the settling fit needs two or more positive points")
    slope, intercept = np.polyfit(np.log(currents / reference_current), np.log(taus), 1)
    return {"TAU_AT_REFERENCE": float(math.exp(intercept)), "TAU_EXPONENT": float(-slope),
            "TAU_REFERENCE_CURRENT": float(reference_current)}


def capacitance_fit(currents, voltages, window):
    """Node capacitance from the slope of the node voltage against its current."""
    currents, voltages = np.asarray(currents, float), np.asarray(voltages, float)
    if len(currents) < 2 or np.ptp(currents) <= 0:
        raise FitError("the capacitance fit needs two or more different currents")
    slope = np.polyfit(currents, voltages, 1)[0]
    if not slope > 0 or not window > 0:
        raise FitError(f"the node voltage does not rise with its current (slope {slope:.3e})")
    return float(window / slope)


def decision_fit(differences, delays):
    """Decision time = base + slope x ln(1 V / |dV|), through the measured cases."""
    differences, delays = np.abs(np.asarray(differences, float)), np.asarray(delays, float)
    if len(differences) < 2 or np.any(differences <= 0) or np.ptp(np.log(differences)) <= 0:
        raise FitError("the decision fit needs two or more different input differences")
    slope, base = np.polyfit(np.log(1.0 / differences), delays, 1)
    return {"DECISION_TIME": float(base), "DECISION_SLOPE": float(slope),
            "DECISION_FLOOR": float(min(delays))}


def trip_offset(differences, decisions):
    """Comparator offset, midway between the cases on either side of its trip point.

    decisions[k] is True where the comparator read A below B (T high). A comparator with
    offset V trips where A - B = V, so every case below V reads True and every case above
    reads False.
    """
    differences = np.asarray(differences, float)
    decisions = np.asarray(decisions, bool)
    if len(differences) != len(decisions) or not decisions.any() or decisions.all():
        raise FitError("the offset needs cases that decide both ways")
    highest_low = differences[decisions].max()
    lowest_high = differences[~decisions].min()
    if highest_low >= lowest_high:
        raise FitError(f"the decisions are not monotonic in A - B ({highest_low:.4f} V reads low, "
                       f"{lowest_high:.4f} V reads high)")
    return float((highest_low + lowest_high) / 2)


def parameter_file(parameters, title):
    """SystemVerilog define with the parameter override list of read_path_model."""
    for name, value in parameters.items():
        if not re.fullmatch(r"[A-Z][A-Z0-9_]*", name) or not math.isfinite(value):
            raise FitError(f"bad model parameter {name} = {value}")
    items = ", ".join(f".{name}({value:.6e})" for name, value in sorted(parameters.items()))
    return f"// {title}\n`define MODEL_PARAMETERS {items}\n"
