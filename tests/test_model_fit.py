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


# Sequencer delays and the transistor read's schedule

def edges_wave(time, transitions, supply=1.2, initial=0.0):
    """A logic waveform with 20 ps ramps centred on each (instant, level) transition."""
    wave = np.full_like(time, initial)
    level = initial
    for instant, target in transitions:
        ramp = np.clip((time - instant) / 20e-12 + 0.5, 0.0, 1.0)
        wave = np.where(time >= instant - 10e-12, level + (target - level) * ramp, wave)
        level = target
    return wave * supply


SEQUENCER_KNOWN = {"WLEN_RISE_DELAY": 0.52, "PRECHARGE_RISE_DELAY": 0.57, "PRECHARGE_FALL_DELAY": 0.36,
                   "HOLD_FALL_DELAY": 0.30, "LATCH_RISE_DELAY": 0.40, "WLEN_FALL_DELAY": 0.43,
                   "HOLD_RISE_DELAY": 0.32, "LATCH_FALL_DELAY": 0.47}


def sequencer_waves(path, delays, precharge_rise_edge=115.0e-9, precharge_fall_edge=120.0e-9,
                    latch_fall_edge=147.5e-9):
    time = np.arange(0.0, 152e-9, 10e-12)
    clock = []
    for k in range(30):
        clock += [(2.5e-9 + 5e-9 * k, 1.0), (5.0e-9 + 5e-9 * k, 0.0)]
    ns = 1e-9
    columns = {
        "v(clk)": edges_wave(time, clock),
        "v(wlen)": edges_wave(time, [(115e-9 + delays["WLEN_RISE_DELAY"] * ns, 1.0),
                                     (140e-9 + delays["WLEN_FALL_DELAY"] * ns, 0.0)]),
        "v(precharge)": edges_wave(time, [(precharge_rise_edge + delays["PRECHARGE_RISE_DELAY"] * ns, 1.0),
                                          (precharge_fall_edge + delays["PRECHARGE_FALL_DELAY"] * ns, 0.0)]),
        "v(hold)": edges_wave(time, [(127.5e-9 + delays["HOLD_FALL_DELAY"] * ns, 0.0),
                                     (142.5e-9 + delays["HOLD_RISE_DELAY"] * ns, 1.0)], initial=1.0),
        "v(latch)": edges_wave(time, [(132.5e-9 + delays["LATCH_RISE_DELAY"] * ns, 1.0),
                                      (latch_fall_edge + delays["LATCH_FALL_DELAY"] * ns, 0.0)]),
        "v(done1)": edges_wave(time, [(134.5e-9, 1.0)]),
        "v(valid)": edges_wave(time, [(134.7e-9, 1.0), (latch_fall_edge + 0.6e-9, 0.0)]),
    }
    names = ["time"] + list(columns)
    data = np.column_stack([time] + [columns[name] for name in names[1:]])
    np.savetxt(path / "sequencer.txt", data, header=" ".join(names), comments="")


def test_sequencer_figures_known_answer(tmp_path):
    print("sequencer delays from a stand-in run with known delays")
    sequencer_waves(tmp_path, SEQUENCER_KNOWN)
    delays = model_bench.sequencer_figures(tmp_path, 1.2)
    for name, value in SEQUENCER_KNOWN.items():
        assert delays[name] == pytest.approx(value, abs=2e-3), name
    assert delays["VALID_DELAY"] == pytest.approx(0.2, abs=2e-3)


def test_sequencer_figures_refuse_an_edge_on_the_other_clock_edge(tmp_path):
    print("PRECHARGE rising at the rising CLK edge instead of the falling one must fail")
    sequencer_waves(tmp_path, SEQUENCER_KNOWN, precharge_rise_edge=112.5e-9)
    with pytest.raises(FitError, match="v\\(precharge\\) does not rise"):
        model_bench.sequencer_figures(tmp_path, 1.2)


def test_sequencer_figures_refuse_precharge_of_half_a_cycle(tmp_path):
    print("PRECHARGE falling at the rising CLK edge instead of the falling one after it must fail")
    sequencer_waves(tmp_path, SEQUENCER_KNOWN, precharge_fall_edge=117.5e-9)
    with pytest.raises(FitError, match="v\\(precharge\\) does not fall"):
        model_bench.sequencer_figures(tmp_path, 1.2)


def test_sequencer_figures_refuse_latch_on_the_falling_edge(tmp_path):
    print("LATCH falling at the falling CLK edge instead of the rising one after it must fail")
    sequencer_waves(tmp_path, SEQUENCER_KNOWN, latch_fall_edge=145.0e-9)
    with pytest.raises(FitError, match="v\\(latch\\) does not fall"):
        model_bench.sequencer_figures(tmp_path, 1.2)


def test_sequencer_figures_refuse_missing_output(tmp_path):
    print("a sequencer run without HOLD must fail")
    sequencer_waves(tmp_path, SEQUENCER_KNOWN)
    text = (tmp_path / "sequencer.txt").read_text().replace("v(hold)", "v(spare)")
    (tmp_path / "sequencer.txt").write_text(text)
    with pytest.raises(FitError, match="lacks v\\(hold\\)"):
        model_bench.sequencer_figures(tmp_path, 1.2)


def schedule_waves(offsets, reads=2, first=112.8e-9, period=30e-9):
    """Transistor-read controls with each read's edges at the given offsets from its SE rise."""
    time = np.arange(100e-9, first + reads * period, 10e-12)
    events = {vector: [] for vector in model_bench.SCHEDULE_VECTORS}
    for k in range(reads):
        se = first + k * period
        events["v(se)"] += [(se, 1.0), (se + 5e-9, 0.0)]
        for name, vector, rising in model_bench.SCHEDULE_EVENTS:
            events[vector].append((se + offsets[k][name] * 1e-9, 1.0 if rising else 0.0))
        # LATCH falls half a cycle after PRECHARGE rises and HOLD rises half a cycle after WLEN
        # falls, as in a read
        events["v(xdut.latch)"].append((se + (offsets[k]["precharge_rise"] + 2.5) * 1e-9, 0.0))
        events["v(xdut.hold)"].append((se + (offsets[k]["wlen_fall"] + 2.5) * 1e-9, 1.0))
    waves = {"time": time}
    for vector, transitions in events.items():
        initial = 1.0 if vector == "v(xdut.hold)" else 0.0
        waves[vector] = edges_wave(time, sorted(transitions), initial=initial)
    return waves


SCHEDULE_KNOWN = {"wlen_rise": 2.73, "precharge_rise": 2.77, "precharge_fall": 7.66, "hold_fall": 15.0,
                  "latch_rise": 20.1, "wlen_fall": 27.63}


def test_schedule_instants_known_answer():
    print("schedule of two stand-in reads, the second 0.05 ns later")
    later = {name: value + 0.05 for name, value in SCHEDULE_KNOWN.items()}
    waves = schedule_waves([SCHEDULE_KNOWN, later])
    instants = model_bench.schedule_instants(waves, 112.8e-9, 30e-9, 2, 1.2)
    for name, value in SCHEDULE_KNOWN.items():
        assert instants[0][name] == pytest.approx(value, abs=2e-3), name
        assert instants[1][name] == pytest.approx(value + 0.05, abs=2e-3), name


def test_latest_instants_either_order():
    print("the latest instant of each edge whichever read comes first")
    later = {name: value + 0.05 for name, value in SCHEDULE_KNOWN.items()}
    for order in ([SCHEDULE_KNOWN, later], [later, SCHEDULE_KNOWN]):
        latest = model_bench.latest_instants(order)
        assert latest == pytest.approx(later)
    with pytest.raises(FitError):
        model_bench.latest_instants([])


def test_schedule_instants_refuse_missing_edge():
    print("a read whose HOLD never falls must fail")
    waves = schedule_waves([SCHEDULE_KNOWN, SCHEDULE_KNOWN])
    waves["v(xdut.hold)"] = np.full_like(waves["time"], 1.2)
    with pytest.raises(FitError, match="hold fall"):
        model_bench.schedule_instants(waves, 112.8e-9, 30e-9, 2, 1.2)
