"""Clamp loop measurement tests"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import loop  # noqa: E402
from loop_margin import (MeasurementError, loaded_loop_gain, loop_gain, phase_margin,  # noqa: E402
                         pole_frequency, read_wrdata, worst)

FREQUENCY = np.logspace(2, 10, 321)


def two_pole(gain, first_pole, second_pole, frequency=FREQUENCY):
    s = 1j * frequency
    return gain / ((1 + s / first_pole) * (1 + s / second_pole))


def scaled_for_crossover(crossover, first_pole, second_pole):
    """Two-pole loop gain whose magnitude is exactly one at the crossover."""
    gain = np.hypot(1, crossover / first_pole) * np.hypot(1, crossover / second_pole)
    return two_pole(gain, first_pole, second_pole)


def expected_margin(crossover, first_pole, second_pole):
    return 180 - np.degrees(np.arctan(crossover / first_pole) + np.arctan(crossover / second_pole))


# phase margin
@pytest.mark.parametrize("second_pole", [10e6, 30e6, 5e6])
def test_margin_of_two_pole_loop(second_pole):
    crossover = 10e6
    margin, found = phase_margin(FREQUENCY, scaled_for_crossover(crossover, 1e4, second_pole))
    assert margin == pytest.approx(expected_margin(crossover, 1e4, second_pole), abs=0.3)
    assert found == pytest.approx(crossover, rel=0.01)


def test_margin_of_45_degrees_is_not_90():
    margin, _ = phase_margin(FREQUENCY, scaled_for_crossover(10e6, 1e4, 10e6))
    assert 44.5 < margin < 45.5


def test_swapped_sign_fails():
    with pytest.raises(MeasurementError, match="swapped sign"):
        phase_margin(FREQUENCY, -scaled_for_crossover(10e6, 1e4, 10e6))


def test_loop_gain_inverts_the_returned_signal():
    injected = np.ones(4, dtype=complex)
    returned = -np.array([50, 20, 2, 0.5], dtype=complex)
    assert np.allclose(loop_gain(returned, injected), [50, 20, 2, 0.5])


# restored load of the break
def broken_loop(transconductance, return_admittance, gate_admittance):
    """Signals of an inductor break for a loop K / (Ya + Yb), with 1 V injected."""
    injected = np.ones_like(return_admittance)
    returned = -transconductance / return_admittance * injected
    injected_current = gate_admittance * injected
    return returned, injected, injected_current, 1 / return_admittance


def test_restored_load_matches_the_unbroken_loop():
    s = 2j * np.pi * FREQUENCY
    transconductance = 1e-3 / (1 + s / (2 * np.pi * 100e6))
    return_admittance = 1 / 100e3 + s * 1e-12
    gate_admittance = s * 2e-12
    loaded = loaded_loop_gain(*broken_loop(transconductance, return_admittance, gate_admittance))
    assert np.allclose(loaded, transconductance / (return_admittance + gate_admittance), rtol=1e-9)


def test_restored_load_lowers_the_margin():
    # the gate load moves the return-node pole from 100 MHz to 35 MHz
    s = 2j * np.pi * FREQUENCY
    transconductance = 1e-2 / (1 + s / (2 * np.pi * 1e5))
    return_admittance = 1e-4 + s * 0.16e-12
    gate_admittance = s * 0.3e-12
    signals = broken_loop(transconductance, return_admittance, gate_admittance)
    unloaded, _ = phase_margin(FREQUENCY, loop_gain(*signals[:2]))
    loaded, _ = phase_margin(FREQUENCY, loaded_loop_gain(*signals))
    exact, _ = phase_margin(FREQUENCY, transconductance / (return_admittance + gate_admittance))
    assert loaded == pytest.approx(exact, abs=0.05)
    assert loaded < unloaded - 5


def test_restored_load_with_short_data_fails():
    returned, injected, current, impedance = broken_loop(np.full(5, 1e-3 + 0j), np.full(5, 1e-5 + 0j),
                                                         np.full(5, 1e-6j))
    with pytest.raises(MeasurementError):
        loaded_loop_gain(returned, injected, current[:-1], impedance)


def test_gain_below_unity_fails():
    with pytest.raises(MeasurementError, match="not above unity"):
        phase_margin(FREQUENCY, two_pole(0.5, 1e4, 1e7))


def test_no_crossover_in_range_fails():
    with pytest.raises(MeasurementError, match="never crosses unity"):
        phase_margin(FREQUENCY[:100], two_pole(1e6, 1e4, 1e9, FREQUENCY[:100]))


def test_least_margin_of_several_crossings():
    # gain peaking crosses unity three times; the last crossing has the least margin
    frequency = np.array([1e3, 1e6, 2e6, 3e6, 4e6, 5e6])
    gain = np.array([10, 0.5, 2, 0.5, 0.1, 0.05]) * np.exp(-1j * np.radians([0, 60, 90, 160, 170, 175]))
    margin, crossover = phase_margin(frequency, gain)
    assert 2e6 < crossover < 3e6
    assert margin == pytest.approx(55, abs=0.5)


# pole
@pytest.mark.parametrize("scale", [1.0, -0.4])
def test_single_pole_frequency(scale):
    response = scale / (1 + 1j * FREQUENCY / 50e6)
    assert pole_frequency(FREQUENCY, response) == pytest.approx(50e6, rel=0.01)


def test_pole_of_two_pole_response_is_the_lower_one_within_tolerance():
    response = 1 / ((1 + 1j * FREQUENCY / 20e6) * (1 + 1j * FREQUENCY / 2e9))
    assert pole_frequency(FREQUENCY, response) == pytest.approx(20e6, rel=0.02)


def test_flat_response_has_no_pole():
    with pytest.raises(MeasurementError, match="never falls"):
        pole_frequency(FREQUENCY, np.ones_like(FREQUENCY, dtype=complex))


# worst figure
def test_worst_in_both_orders():
    assert worst({"2u27": 45.0, "22u2": 60.0}) == ("2u27", 45.0)
    assert worst({"22u2": 60.0, "2u27": 45.0}) == ("2u27", 45.0)


def test_worst_of_nothing_fails():
    with pytest.raises(MeasurementError):
        worst({})


def test_worst_with_missing_value_fails():
    with pytest.raises(MeasurementError):
        worst({"2u27": 45.0, "22u2": float("nan")})


# input checks
def test_mismatched_lengths_fail():
    with pytest.raises(MeasurementError):
        phase_margin(FREQUENCY, two_pole(100, 1e4, 1e7)[:-1])


def test_decreasing_frequency_fails():
    with pytest.raises(MeasurementError):
        phase_margin(FREQUENCY[::-1], two_pole(100, 1e4, 1e7)[::-1])


def test_not_finite_response_fails():
    response = two_pole(100, 1e4, 1e7)
    response[10] = np.nan
    with pytest.raises(MeasurementError):
        phase_margin(FREQUENCY, response)


# wrdata files
def write_complex(path, frequency, *vectors):
    columns = []
    for vector in vectors:
        columns += [frequency, vector.real, vector.imag]
    np.savetxt(path, np.column_stack(columns))


def test_wrdata_round_trip(tmp_path):
    path = tmp_path / "loop.dat"
    returned = -scaled_for_crossover(10e6, 1e4, 30e6)
    write_complex(path, FREQUENCY, returned, np.ones_like(returned))
    frequency, (back, injected) = read_wrdata(path, 2)
    margin, crossover = phase_margin(frequency, loop_gain(back, injected))
    assert margin == pytest.approx(expected_margin(10e6, 1e4, 30e6), abs=0.3)
    assert crossover == pytest.approx(10e6, rel=0.01)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError):
        read_wrdata(tmp_path / "absent.dat", 2)


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.dat"
    path.write_text("1e3 0.5 0.1 1e3 1 0\nnot numbers at all\n")
    with pytest.raises(MeasurementError):
        read_wrdata(path, 2)


def test_wrong_vector_count_fails(tmp_path):
    path = tmp_path / "one.dat"
    write_complex(path, FREQUENCY, np.ones_like(FREQUENCY, dtype=complex))
    with pytest.raises(MeasurementError, match="expected 6 columns"):
        read_wrdata(path, 2)


def test_empty_file_fails(tmp_path):
    path = tmp_path / "empty.dat"
    path.write_text("")
    with pytest.raises(MeasurementError):
        read_wrdata(path, 1)


# opened subcircuit
NETLIST = """* test netlist
.subckt bitline_clamp VDD VSS VREF BL DRAIN VBP VBN EN
XMINP NP VREF TAIL TAIL sg13_lv_pmos w=20u l=1u ng=2 m=1
XMINM NM BL TAIL TAIL sg13_lv_pmos
+ w=20u l=1u ng=2 m=1
XMCOPY PD NM VSS VSS sg13_lv_nmos w=2u l=3u ng=1 m=1
XMCLAMP DRAIN GATE BL VSS sg13_lv_nmos w=10u l=0.13u ng=2 m=1
.ends
"""


def test_open_copy_moves_only_the_inverting_gate():
    text = loop.open_copy(NETLIST)
    assert text.startswith(".subckt bitline_clamp_open VDD VSS VREF BL DRAIN VBP VBN EN FB NP NM PD")
    assert "XMINM NM FB TAIL TAIL sg13_lv_pmos w=20u" in text
    assert "XMINP NP VREF TAIL TAIL" in text
    assert "XMCLAMP DRAIN GATE BL VSS" in text


def test_open_copy_without_inverting_input_fails():
    with pytest.raises(loop.BenchError):
        loop.open_copy(NETLIST.replace("XMINM", "XMOTHER"))


def test_open_copy_with_gate_elsewhere_fails():
    with pytest.raises(loop.BenchError):
        loop.open_copy(NETLIST.replace("XMINM NM BL", "XMINM NM VREF"))


def test_missing_subcircuit_fails():
    with pytest.raises(loop.BenchError):
        loop.subcircuit(NETLIST, "column_mirror")
