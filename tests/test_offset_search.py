"""Offset search on a stand-in with known trip points"""

import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "tests" / "cases" / "offset_standin.sp"
BENCHES = ROOT / "benches"
START_UA = 0.2 / 53.3e3 * 1e6
GAIN_MV_UA = 28.0


def run_search(tmp_path, text=None, **params):
    """Run the stand-in deck, or a variant of its text, with some parameters changed."""
    text = (text or DECK.read_text()).replace("../../benches/", f"{BENCHES}/")
    for name, value in params.items():
        text, count = re.subn(rf"(?<=[\s.]){name}=[^\s]+", f"{name}={value}", text, count=1)
        assert count == 1, name
    deck = tmp_path / "standin.sp"
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True,
                            text=True, timeout=120)
    log = result.stdout + result.stderr
    figures = {name: float(value) for name, value in
               re.findall(r"^(\w+) = ([-+0-9.eE]+)\s*$", log, re.M)}
    return figures, log


def check_search(figures, log, trip_9k, trip_88k, reads=8):
    """Both brackets hold their known trip within 0.02 uA, in the reads allowed."""
    for name, trip in (("9k", trip_9k), ("88k", trip_88k)):
        assert f"trip_after_{name}_ua" in figures, log
        middle = figures[f"trip_after_{name}_ua"]
        bracket = figures[f"bracket_after_{name}_ua"]
        assert 0 <= bracket <= 0.02, log
        assert middle - bracket / 2 - 1e-4 <= trip <= middle + bracket / 2 + 1e-4, log
        assert figures[f"offset_after_{name}_ua"] == pytest.approx(middle - START_UA, abs=1e-4)
        assert 1 <= figures[f"reads_after_{name}"] <= reads
    assert figures["offset_ua"] == pytest.approx((trip_9k + trip_88k) / 2 - START_UA, abs=0.011)
    assert figures["history_ua"] == pytest.approx(trip_9k - trip_88k, abs=0.021)
    assert figures["scale_v"] == pytest.approx(0.2, abs=1e-6)
    assert figures["reads_total"] <= 1 + 4 * reads


@pytest.mark.parametrize("trip_ua, zero_ua", [(3.807, 3.83), (3.807, 3.78), (3.633, 3.60),
                                              (4.05, 4.12), (3.70, 3.70)])
def test_finds_known_trip(tmp_path, trip_ua, zero_ua):
    print(f"searching a trip at {trip_ua} uA with A - B zero at {zero_ua} uA")
    figures, log = run_search(tmp_path, trip_current=f"{trip_ua}u", zero_current=f"{zero_ua}u")
    check_search(figures, log, trip_ua, trip_ua)
    assert figures["gain_mv_ua"] == pytest.approx(GAIN_MV_UA, rel=0.01)
    assert figures["first_read_shift_ua"] == pytest.approx(0, abs=0.002)
    assert figures["first_read_agrees"] == 1
    assert figures["contradictions_after_9k"] == 0 and figures["contradictions_after_88k"] == 0


@pytest.mark.parametrize("percent", [5, -5])
def test_trip_five_percent_from_start(tmp_path, percent):
    trip_ua = START_UA * (1 + percent / 100)
    print(f"searching a trip {percent} % from the start cell, at {trip_ua:.4f} uA")
    figures, log = run_search(tmp_path, trip_current=f"{trip_ua:.5f}u",
                              zero_current=f"{trip_ua + 0.02:.5f}u")
    check_search(figures, log, trip_ua, trip_ua)
    assert figures["offset_ua"] == pytest.approx(START_UA * percent / 100, abs=0.011)


@pytest.mark.parametrize("history_ua", [0.2, -0.2, 0.5])
def test_history_shift(tmp_path, history_ua):
    print(f"shifting the trip by {history_ua / 2:+} uA after 9 kOhm and {-history_ua / 2:+} uA after 88 kOhm")
    figures, log = run_search(tmp_path, trip_current="3.80u", zero_current="3.82u",
                              history=f"{history_ua}u")
    check_search(figures, log, 3.80 + history_ua / 2, 3.80 - history_ua / 2)
    assert figures["history_ua"] == pytest.approx(history_ua, abs=0.021)
    assert figures["offset_ua"] == pytest.approx(3.80 - START_UA, abs=0.011)
    assert figures["first_read_shift_ua"] == pytest.approx(0, abs=0.002)


@pytest.mark.parametrize("level_mv", [8.0, -8.0])
def test_comparator_trip_level(tmp_path, level_mv):
    zero_ua = 3.70 - level_mv / GAIN_MV_UA
    print(f"a comparator that trips at A - B = {level_mv} mV, {level_mv / GAIN_MV_UA:.3f} uA of cell current")
    figures, log = run_search(tmp_path, trip_current="3.70u", zero_current=f"{zero_ua:.5f}u",
                              history="0.1u")
    check_search(figures, log, 3.75, 3.65)
    assert figures["gain_mv_ua"] == pytest.approx(GAIN_MV_UA, rel=0.01)


@pytest.mark.parametrize("gain", ["14k", "56k"])
def test_gain_measured(tmp_path, gain):
    expected = float(gain[:-1])
    print(f"measuring G = {expected} mV/uA against the prior of {GAIN_MV_UA}")
    figures, log = run_search(tmp_path, trip_current="3.66u", zero_current="3.70u", gain=gain)
    check_search(figures, log, 3.66, 3.66)
    assert figures["gain_mv_ua"] == pytest.approx(expected, rel=0.01)
    assert figures["gain_spread_ua"] >= 0.1


@pytest.mark.parametrize("shift_ua", [0.03, -0.03])
def test_first_read_shift(tmp_path, shift_ua):
    print(f"a first read whose A - B reads {shift_ua} uA of cell current high")
    figures, log = run_search(tmp_path, trip_current="3.80u", zero_current="3.82u",
                              first_shift=f"{shift_ua}u", history="0.1u")
    check_search(figures, log, 3.85, 3.75)
    assert figures["first_read_shift_ua"] == pytest.approx(shift_ua, abs=0.002)


def test_first_read_voltage_kept_out_of_scale(tmp_path):
    print("a first read whose cell voltage is 1 % high: a shift of 1 % of the start current")
    figures, log = run_search(tmp_path, trip_current="3.80u", zero_current="3.82u", first_volts="2m")
    check_search(figures, log, 3.80, 3.80)
    assert figures["first_read_shift_ua"] == pytest.approx(0.01 * START_UA, abs=0.002)


def test_first_read_deciding_otherwise(tmp_path):
    print("a first read that decides above the threshold, below both brackets: figures and a flag")
    figures, log = run_search(tmp_path, trip_current="3.80u", zero_current="3.82u",
                              first_shift="0.1u")
    check_search(figures, log, 3.80, 3.80)
    assert figures["first_read_agrees"] == 0
    assert figures["first_read_shift_ua"] == pytest.approx(0.1, abs=0.002)
    assert "read 0 decided above the threshold, below the bracket" in log


def test_contradiction_handled(tmp_path):
    print("trips that rise by 0.05 uA from read 6 on: an older decision leaves its search")
    figures, log = run_search(tmp_path, trip_current="3.70u", zero_current="3.70u",
                              drift="0.05u", drift_from="6")
    assert "contradiction" in log, log
    assert figures["contradictions_after_9k"] + figures["contradictions_after_88k"] >= 1
    check_search(figures, log, 3.75, 3.75)


def test_one_search(tmp_path):
    print("one search, after 9 kOhm only")
    figures, log = run_search(tmp_path, trip_current="3.70u", zero_current="3.72u",
                              history="0.2u", searches="1")
    middle = figures["trip_after_9k_ua"]
    bracket = figures["bracket_after_9k_ua"]
    assert bracket <= 0.02
    assert middle - bracket / 2 - 1e-4 <= 3.80 <= middle + bracket / 2 + 1e-4
    assert figures["offset_after_9k_ua"] == pytest.approx(3.80 - START_UA, abs=0.011)
    assert figures["gain_mv_ua"] == pytest.approx(GAIN_MV_UA, rel=0.01)
    assert figures["reads_total"] <= 1 + 2 * 8
    assert "offset_ua" not in figures and "history_ua" not in figures
    assert "trip_after_88k_ua" not in figures


def test_no_bracket_gives_no_figure(tmp_path):
    print("printing no offset when the trip lies beyond the reads allowed")
    figures, log = run_search(tmp_path, trip_current="4.4u", zero_current="4.6u", search_reads="2")
    assert "offset_ua" not in figures and "history_ua" not in figures
    assert "trip_after_9k_ua" not in figures and "bracket_after_9k_ua" not in figures
    assert "found no bracket" in log


def test_stopped_transient_gives_no_figure(tmp_path):
    print("printing no figure when the transient ends before the search")
    text = DECK.read_text()
    assert "tstop={tfirst + reads*tread}" in text
    figures, log = run_search(tmp_path, text.replace("tstop={tfirst + reads*tread}",
                                                     "tstop={tfirst + 4.5*tread}"))
    assert not figures.keys() & {"offset_ua", "history_ua", "gain_mv_ua", "first_read_shift_ua"}
    assert "the transient stopped" in log and "no figures" in log


def test_missing_latch_edge_gives_no_figure(tmp_path):
    print("printing no figure when a read has no LATCH edge")
    text = DECK.read_text()
    latch = "vlatch latch 0 pulse(0 {vdd} {tfirst + 19.7n - 50p}"
    assert latch in text
    figures, log = run_search(tmp_path, text.replace(latch, "vlatch latch 0 pulse(0 {vdd} {tfirst + 4*tread + 19.7n - 50p}"))
    assert not figures.keys() & {"offset_ua", "history_ua", "gain_mv_ua", "first_read_shift_ua"}
    assert "has no LATCH edge" in log and "no figures" in log
