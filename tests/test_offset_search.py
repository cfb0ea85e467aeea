"""Offset search on a stand-in with a known trip point"""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "tests" / "cases" / "offset_standin.sp"
SEARCH = ROOT / "benches" / "offset_search.inc"
START_UA = 0.2 / 53.3e3 * 1e6

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="needs ngspice")


def run_search(tmp_path, text=None, **params):
    """Run the stand-in deck, or a variant of its text, with some parameters changed."""
    text = (text or DECK.read_text()).replace("../../benches/offset_search.inc", str(SEARCH))
    for name, value in params.items():
        text, count = re.subn(rf"\b{name}=[^\s]+", f"{name}={value}", text)
        assert count == 1, name
    deck = tmp_path / "standin.sp"
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True,
                            text=True, timeout=120)
    log = result.stdout + result.stderr
    figures = {name: float(value) for name, value in
               re.findall(r"^(\w+) = ([-+0-9.eE]+)\s*$", log, re.M)}
    return figures, log


@pytest.mark.parametrize("trip_ua, zero_ua", [(3.807, 3.83), (3.807, 3.78), (3.633, 3.60), (4.05, 4.12)])
def test_finds_known_trip(tmp_path, trip_ua, zero_ua):
    print(f"searching a trip at {trip_ua} uA with A - B zero at {zero_ua} uA")
    figures, log = run_search(tmp_path, trip_current=f"{trip_ua}u", zero_current=f"{zero_ua}u")
    assert "offset_ua" in figures, log
    bracket = figures["bracket_ua"]
    trip = figures["trip_current_ua"]
    assert 0 < bracket <= 0.02
    assert trip - bracket / 2 <= trip_ua <= trip + bracket / 2
    assert figures["start_current_ua"] == pytest.approx(START_UA, abs=1e-4)
    assert figures["offset_ua"] == pytest.approx(trip_ua - START_UA, abs=0.01)
    assert figures["first_read_current_shift_ua"] == pytest.approx(0, abs=1e-4)
    assert figures["search_reads_used"] <= 9


def test_first_read_shift_reported(tmp_path):
    print("reporting a first read whose A - B is 5 mV (0.05 uA) high")
    figures, log = run_search(tmp_path, trip_current="3.807u", first_shift="5m")
    assert "offset_ua" in figures, log
    shift = re.search(r"first read is ([-+0-9.eE]+) uA", log)
    assert shift and float(shift.group(1)) == pytest.approx(0.05, abs=0.005)


def test_first_read_current_reported(tmp_path):
    print("reporting a first read whose cell voltage is 1 % high, and keeping it out of the reference")
    figures, log = run_search(tmp_path, trip_current="3.807u", first_volts="2m")
    assert "offset_ua" in figures, log
    assert figures["first_read_current_shift_ua"] == pytest.approx(0.01 * START_UA, abs=1e-4)
    assert figures["start_current_ua"] == pytest.approx(START_UA, abs=1e-4)
    assert figures["offset_ua"] == pytest.approx(3.807 - START_UA, abs=0.01)


def test_first_read_fault_gives_no_figure(tmp_path):
    print("refusing a first read that decides otherwise than the later reads")
    decision = "bt t 0 v = -i(vcell) < trip_current ? vdd : 0"
    flipped = ("bt t 0 v = time < tfirst + tread ? (-i(vcell) < trip_current ? 0 : vdd)"
               " : (-i(vcell) < trip_current ? vdd : 0)")
    text = DECK.read_text()
    assert decision in text
    figures, log = run_search(tmp_path, text.replace(decision, flipped),
                              trip_current="3.735u", zero_current="3.74u")
    assert "offset_ua" not in figures and "bracket_ua" not in figures
    assert "fault" in log


def test_no_convergence_gives_no_figure(tmp_path):
    print("printing no figure when the trip lies beyond the reads allowed")
    figures, log = run_search(tmp_path, trip_current="4.4u", zero_current="4.6u", reads="4")
    assert "offset_ua" not in figures and "bracket_ua" not in figures
    assert "no trip point within" in log


def test_stopped_transient_gives_no_figure(tmp_path):
    print("printing no figure when the transient ends before the search")
    text = DECK.read_text().replace("tstop={tfirst + reads*tread}", "tstop={tfirst + 2.5*tread}")
    figures, log = run_search(tmp_path, text)
    assert "offset_ua" not in figures
    assert "the transient stopped" in log
