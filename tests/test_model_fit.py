"""Tests of the model bench's fits and parsing"""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))

import error_rate  # noqa: E402
import model_bench  # noqa: E402
import model_fit  # noqa: E402
from model_fit import FitError  # noqa: E402

CASES = ROOT / "tests" / "cases"


def test_clamp_fit_known_answer():
    resistances = np.array([10e3, 20e3, 40e3, 80e3])
    error, slope, select = 1.5e-3, -60.0, 900.0
    currents = (0.2 + error) / (resistances + select - slope)
    bitlines = 0.2 + error + slope * currents
    fit = model_fit.clamp_fit(0.2, bitlines, currents, resistances)
    assert fit["CLAMP_ERROR"] == pytest.approx(error, rel=1e-6)
    assert fit["CLAMP_SLOPE"] == pytest.approx(slope, rel=1e-6)
    assert fit["SELECT_RESISTANCE"] == pytest.approx(select, rel=1e-6)


def test_clamp_fit_refuses_too_few_points():
    with pytest.raises(FitError):
        model_fit.clamp_fit(0.2, [0.2, 0.2], [1e-5, 2e-5], [10e3, 20e3])


def test_settle_fit_known_answer():
    time = np.linspace(0.3e-9, 15e-9, 200)
    copy = 3e-6 + (1e-6 - 3e-6) * np.exp(-time / 8e-9)
    prebias, tau = model_fit.settle_fit(time, copy, 3e-6)
    assert prebias == pytest.approx(1e-6, rel=1e-3)
    assert tau == pytest.approx(8e-9, rel=1e-3)


def test_settle_fit_from_above():
    time = np.linspace(0.3e-9, 15e-9, 200)
    copy = 2e-6 + (5e-6 - 2e-6) * np.exp(-time / 4e-9)
    prebias, tau = model_fit.settle_fit(time, copy, 2e-6)
    assert prebias == pytest.approx(5e-6, rel=1e-3)
    assert tau == pytest.approx(4e-9, rel=1e-3)


def test_settle_fit_refuses_garbled_waveform():
    time = np.linspace(0.3e-9, 15e-9, 20)
    copy = np.full(20, np.nan)
    with pytest.raises(FitError):
        model_fit.settle_fit(time, copy, 3e-6)


def test_tau_fit_power_law():
    currents = np.array([2.5e-6, 5e-6, 10e-6, 20e-6])
    taus = 8.0 * (currents / 3.75e-6) ** -0.5
    fit = model_fit.tau_fit(currents, taus, 3.75e-6)
    assert fit["TAU_AT_REFERENCE"] == pytest.approx(8.0, rel=1e-6)
    assert fit["TAU_EXPONENT"] == pytest.approx(0.5, rel=1e-6)


def test_capacitance_fit_ignores_pedestal():
    currents = np.array([3e-6, 3.75e-6, 4.5e-6])
    voltages = currents * 5e-9 / 50e-15 + 0.02
    assert model_fit.capacitance_fit(currents, voltages, 5e-9) == pytest.approx(50e-15, rel=1e-6)
    # the same points in the other order
    assert model_fit.capacitance_fit(currents[::-1], voltages[::-1], 5e-9) == pytest.approx(50e-15, rel=1e-6)


def test_capacitance_fit_refuses_falling_node():
    with pytest.raises(FitError):
        model_fit.capacitance_fit([3e-6, 4e-6], [0.4, 0.3], 5e-9)


def test_decision_fit_known_answer():
    differences = np.array([0.05, -0.02, 0.005, -0.002])
    delays = 1.2 + 0.15 * np.log(1 / np.abs(differences))
    fit = model_fit.decision_fit(differences, delays)
    assert fit["DECISION_TIME"] == pytest.approx(1.2, rel=1e-6)
    assert fit["DECISION_SLOPE"] == pytest.approx(0.15, rel=1e-6)
    assert fit["DECISION_FLOOR"] == pytest.approx(min(delays))


def test_trip_offset_between_cases_either_order():
    differences = [0.05, -0.05, 0.02, -0.02, 0.008, -0.008]
    decisions = [False, True, False, True, False, False]
    assert model_fit.trip_offset(differences, decisions) == pytest.approx(-0.014)
    assert model_fit.trip_offset(differences[::-1], decisions[::-1]) == pytest.approx(-0.014)


def test_trip_offset_refuses_one_sided_or_crossed_decisions():
    with pytest.raises(FitError):
        model_fit.trip_offset([0.01, -0.01], [True, True])
    with pytest.raises(FitError):
        model_fit.trip_offset([0.02, -0.02, 0.01], [True, False, False])


def test_parameter_file_refuses_bad_values():
    text = model_fit.parameter_file({"MIRROR_GAIN": 1.01}, "title")
    assert "`define MODEL_PARAMETERS .MIRROR_GAIN(1.010000e+00)" in text
    with pytest.raises(FitError):
        model_fit.parameter_file({"MIRROR_GAIN": float("nan")}, "title")


def test_read_wrdata_refuses_missing_column(tmp_path):
    path = tmp_path / "waves.txt"
    path.write_text("time v(a)\n0 1\n1e-9 2\n")
    assert model_fit.read_wrdata(path, ["v(a)"])["v(a)"][1] == 2
    with pytest.raises(FitError):
        model_fit.read_wrdata(path, ["v(b)"])


def test_parse_model_log_known_answer():
    reads = model_bench.parse_model_log((CASES / "model_reads.log").read_text(), 2)
    assert reads[0]["code"] == 0 and reads[1]["code"] == 3
    assert reads[0]["access_ns"] == pytest.approx(21.514)
    assert reads[1]["ab3_mv"] == pytest.approx(-136.197)


def test_parse_model_log_refuses_missing_and_garbled():
    text = (CASES / "model_reads.log").read_text()
    with pytest.raises(model_bench.BenchError):
        model_bench.parse_model_log(text, 3)
    with pytest.raises(model_bench.BenchError):
        model_bench.parse_model_log(text.replace("reads 2", ""), 2)
    with pytest.raises(model_bench.BenchError):
        model_bench.parse_model_log(text.replace("code 3", "code three"), 2)


def read(resistance, access, latch, differences):
    result = {"resistance": resistance, "code": 0, "access_ns": access, "latch_valid_ns": latch}
    result.update({f"ab{k}_mv": value for k, value in zip((1, 2, 3), differences)})
    return result


def test_agreement_takes_worst_level_either_order():
    transistors = [read(10e3, 20.0, 2.0, (100, 500, 600)), read(80e3, 25.0, 2.5, (-300, -200, -100))]
    model = [read(10e3, 21.0, 1.8, (110, 0, 0)), read(80e3, 25.5, 2.0, (0, 0, -150))]
    access, latch, difference, _ = model_bench.agreement(model, transistors)
    assert access == pytest.approx(5.0)
    assert latch == pytest.approx(0.5)
    assert difference == pytest.approx(50.0)
    access, latch, difference, _ = model_bench.agreement(model[::-1], transistors[::-1])
    assert (access, latch, difference) == pytest.approx((5.0, 0.5, 50.0))


def test_error_rate_counts_codes_against_level():
    reads = [{"code": 1}, {"code": 1}, {"code": 2}, {"code": 0}]
    assert error_rate.error_rate(reads, 20e3) == pytest.approx(0.5)
    assert error_rate.error_rate(reads, 40e3) == pytest.approx(0.75)
    with pytest.raises(ValueError):
        error_rate.error_rate([{"code": None}], 20e3)


def test_error_rate_cases_are_log_normal_and_seeded():
    first = error_rate.draw_cases(20e3, 0.05, 4000, np.random.default_rng(1))
    second = error_rate.draw_cases(20e3, 0.05, 4000, np.random.default_rng(1))
    assert first == second
    logs = np.log([case[0] for case in first])
    assert np.std(logs) == pytest.approx(0.05, rel=0.05)
    assert np.exp(np.median(logs)) == pytest.approx(20e3, rel=0.01)
