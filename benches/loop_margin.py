"""Clamp loop measurements"""

import warnings

import numpy as np


class MeasurementError(ValueError):
    """Raised when the data cannot give the figure asked for."""


def read_wrdata(path, count):
    """Read `count` complex vectors written by ngspice wrdata.

    Returns the frequency and a list of complex arrays. wrdata writes three
    columns for each vector (scale, real, imaginary), so every scale column
    must equal the first.
    """
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore", UserWarning)
            table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error
    if table.shape[0] < 3 or table.shape[1] != 3 * count:
        raise MeasurementError(f"{path} holds {table.shape[1]} columns in {table.shape[0]} rows, "
                               f"expected {3 * count} columns of complex data")
    if not np.all(np.isfinite(table)):
        raise MeasurementError(f"{path} holds values that are not finite")
    frequency = table[:, 0]
    for k in range(count):
        if not np.allclose(table[:, 3 * k], frequency, rtol=1e-9, atol=0):
            raise MeasurementError(f"{path}: vector {k + 1} is not on the same frequencies")
    vectors = [table[:, 3 * k + 1] + 1j * table[:, 3 * k + 2] for k in range(count)]
    return frequency, vectors


def _checked(frequency, response):
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    if frequency.ndim != 1 or response.shape != frequency.shape:
        raise MeasurementError("frequency and response must be one-dimensional and of equal length")
    if frequency.size < 3:
        raise MeasurementError("at least three frequencies are needed")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(response))):
        raise MeasurementError("frequency or response holds values that are not finite")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise MeasurementError("frequencies must be positive and increasing")
    if np.any(response == 0):
        raise MeasurementError("the response is zero at some frequency")
    return frequency, response


def loop_gain(returned, injected):
    """Loop gain of a negative-feedback loop broken at one node.

    The signal injected at the break comes back inverted, so the loop gain is
    minus the returned voltage over the injected one.
    """
    returned = np.asarray(returned, dtype=complex)
    injected = np.asarray(injected, dtype=complex)
    if returned.shape != injected.shape or np.any(injected == 0):
        raise MeasurementError("returned and injected signals must match in length and the injection be nonzero")
    return -returned / injected


def loaded_loop_gain(returned, injected, injected_current, return_impedance):
    """Loop gain with the load of the broken node put back.

    Breaking the loop with an inductor leaves the moved gate driven by the
    source alone, so the return node no longer carries that gate's
    admittance Y (current into the injected node over its voltage). With Z
    the impedance of the return node while the loop is open, the loop gain
    of the unbroken circuit is T / (1 + Y Z), which equals the
    double-injection result.
    """
    gain = loop_gain(returned, injected)
    current = np.asarray(injected_current, dtype=complex)
    impedance = np.asarray(return_impedance, dtype=complex)
    if current.shape != gain.shape or impedance.shape != gain.shape:
        raise MeasurementError("injected current and return impedance must match the loop gain in length")
    correction = 1 + current / np.asarray(injected, dtype=complex) * impedance
    if np.any(correction == 0):
        raise MeasurementError("the load correction is singular")
    return gain / correction


def phase_margin(frequency, gain):
    """Phase margin in degrees and its crossover frequency in Hz.

    Every unity-gain crossing is examined and the one with the least margin
    is returned. The low-frequency loop gain must be above unity and within
    90 degrees of zero phase, since anything else is positive feedback or a
    sign error in the injection.
    """
    frequency, gain = _checked(frequency, gain)
    magnitude = np.abs(gain)
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if magnitude[0] <= 1:
        raise MeasurementError(f"loop gain at {frequency[0]:.3g} Hz is {magnitude[0]:.3g}, not above unity")
    if abs(phase[0]) >= 90:
        raise MeasurementError(f"loop gain phase at {frequency[0]:.3g} Hz is {phase[0]:.1f} degrees: "
                               "positive feedback or a swapped sign")

    # locate unity crossings in log magnitude
    level = np.log(magnitude)
    crossings = np.nonzero(np.sign(level[:-1]) * np.sign(level[1:]) <= 0)[0]
    crossings = [k for k in crossings if level[k] != level[k + 1]]
    if not crossings:
        raise MeasurementError("the loop gain never crosses unity in the frequency range")

    # interpolate each crossing in log frequency
    results = []
    for k in crossings:
        share = level[k] / (level[k] - level[k + 1])
        log_f = np.log(frequency[k]) + share * (np.log(frequency[k + 1]) - np.log(frequency[k]))
        crossing_phase = phase[k] + share * (phase[k + 1] - phase[k])
        results.append((180.0 + crossing_phase, float(np.exp(log_f))))
    margin, crossover = min(results)
    return float(margin), crossover


def pole_frequency(frequency, response):
    """Frequency in Hz at which a single-pole response falls 3 dB below its low-frequency value."""
    frequency, response = _checked(frequency, response)
    relative = np.abs(response) / np.abs(response[0])
    below = np.nonzero(relative < 1 / np.sqrt(2))[0]
    if below.size == 0:
        raise MeasurementError("the response never falls 3 dB below its low-frequency value")
    k = below[0]
    if k == 0:
        raise MeasurementError("the response starts below its own reference")
    target = np.log(1 / np.sqrt(2))
    share = (np.log(relative[k - 1]) - target) / (np.log(relative[k - 1]) - np.log(relative[k]))
    log_f = np.log(frequency[k - 1]) + share * (np.log(frequency[k]) - np.log(frequency[k - 1]))
    return float(np.exp(log_f))


def worst(figures):
    """Name and value of the smallest figure in a mapping."""
    if not figures:
        raise MeasurementError("no figures to compare")
    for name, value in figures.items():
        if value is None or not np.isfinite(value):
            raise MeasurementError(f"figure {name} has no finite value")
    name = min(figures, key=lambda key: figures[key])
    return name, figures[name]
