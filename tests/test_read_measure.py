"""Read measurement tests"""

import io
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import read_measure as rm

VDD = 1.2
STEP = 1e-11


def edge_wave(time, edges, start_level=0.0, rise=50e-12):
    """Logic wave from (instant, level) pairs with linear edges of rise seconds."""
    wave = np.full_like(time, start_level)
    level = start_level
    for instant, new in edges:
        ramp = np.clip((time - instant) / rise + 0.5, 0.0, 1.0)
        wave = np.where(time >= instant - rise / 2, level + (new - level) * ramp, wave)
        level = new
    return wave


def two_reads(access=(21.2e-9, 22.5e-9), codes=(2, 1), errors_mv=(3.0, 7.0)):
    """Two reads 50 ns apart, SE at 0.3 ns and 50.3 ns."""
    time = np.arange(0, 100e-9, STEP)
    starts = (0.3e-9, 50.3e-9)
    waves = {"time": time, "vdd": np.full_like(time, VDD)}
    waves["se"] = edge_wave(time, [(starts[0], VDD), (starts[0] + 5e-9, 0),
                                   (starts[1], VDD), (starts[1] + 5e-9, 0)])
    latch_edges, hold_edges, valid_edges, d0_edges, d1_edges = [], [], [], [], []
    for start, delay, code in zip(starts, access, codes):
        latch_edges += [(start + 4.6e-9, 0), (start + 19.6e-9, VDD)]
        hold_edges += [(start + 14.6e-9, 0), (start + 24.6e-9, VDD)]
        valid_edges += [(start + 4.7e-9, 0), (start + delay, VDD)]
        d1_edges.append((start + delay - 0.2e-9, VDD * (code >> 1)))
        d0_edges.append((start + delay - 0.2e-9, VDD * (code & 1)))
    waves["latch"] = edge_wave(time, latch_edges, VDD)
    waves["hold"] = edge_wave(time, hold_edges, VDD)
    waves["valid"] = edge_wave(time, valid_edges, VDD)
    waves["d1"] = edge_wave(time, d1_edges)
    waves["d0"] = edge_wave(time, d0_edges)
    bl = np.full_like(time, rm.VREF)
    for start, error in zip(starts, errors_mv):
        bl = np.where(time > start + 10e-9, rm.VREF - error * 1e-3, bl)
        bl = np.where(time > start + 30e-9, rm.VREF, bl)
    waves["bl"] = bl
    for k in (1, 2, 3):
        waves[f"a{k}"] = np.full_like(time, 0.40 + 0.01 * k)
        waves[f"b{k}"] = np.full_like(time, 0.40)
    return waves


def write_table(path, waves, names=None):
    names = names or ["time"] + [name for name in waves if name != "time"]
    header = " ".join(name if name == "time" else f"v({name})" for name in names)
    np.savetxt(path, np.column_stack([waves[name] for name in names]), header=header, comments="")


def test_spice_numbers():
    print("checking SPICE number suffixes")
    assert rm.spice_number("44k") == pytest.approx(44e3)
    assert rm.spice_number("1.5meg") == pytest.approx(1.5e6)
    assert rm.spice_number("10m") == pytest.approx(10e-3)
    assert rm.spice_number("2e-9") == pytest.approx(2e-9)
    with pytest.raises(rm.MeasureError):
        rm.spice_number("forty")


def test_expected_codes():
    print("checking codes at the levels and next to each threshold")
    assert [rm.expected_code(r) for r in (9e3, 10e3, 20e3, 40e3, 80e3, 88e3)] == [0, 0, 1, 2, 3, 3]
    assert rm.expected_code(13.2e3) == 0 and rm.expected_code(13.4e3) == 1
    assert rm.expected_code(26.6e3) == 1 and rm.expected_code(26.8e3) == 2
    assert rm.expected_code(53.2e3) == 2 and rm.expected_code(53.4e3) == 3


def test_known_reads():
    print("measuring two synthetic reads")
    reads = rm.measure_reads(two_reads(), [40e3, 20e3])
    assert [read["code"] for read in reads] == [2, 1]
    assert reads[0]["access_ns"] == pytest.approx(21.2, abs=0.01)
    assert reads[1]["access_ns"] == pytest.approx(22.5, abs=0.01)
    assert reads[0]["ab1_mv"] == pytest.approx(10.0, abs=0.01)
    assert reads[0]["ab3_mv"] == pytest.approx(30.0, abs=0.01)
    assert reads[1]["bitline_error_mv"] == pytest.approx(7.0, abs=0.01)
    assert reads[0]["latch_valid_ns"] == pytest.approx(1.6, abs=0.01)
    assert reads[1]["latch_valid_ns"] == pytest.approx(2.9, abs=0.01)
    figures = rm.summary(reads)
    assert figures["correct_reads"] == 2
    assert figures["access_ns"] == pytest.approx(22.5, abs=0.01)
    assert figures["latch_valid_ns"] == pytest.approx(2.9, abs=0.01)
    assert figures["bitline_error_mv"] == pytest.approx(7.0, abs=0.01)
    assert reads[0]["window_ns"] == pytest.approx(5.0, abs=0.01)
    assert figures["bitline_window_mv"] == pytest.approx(7.0, abs=0.01)


def test_worst_in_both_orders():
    print("picking the worst read in either order")
    swapped = rm.summary(rm.measure_reads(two_reads(access=(22.5e-9, 21.2e-9), errors_mv=(7.0, 3.0)),
                                          [40e3, 20e3]))
    assert swapped["access_ns"] == pytest.approx(22.5, abs=0.01)
    assert swapped["latch_valid_ns"] == pytest.approx(2.9, abs=0.01)
    assert swapped["bitline_error_mv"] == pytest.approx(7.0, abs=0.01)


def test_wrong_code_counts():
    print("counting a wrong code and a swapped bit order")
    figures = rm.summary(rm.measure_reads(two_reads(codes=(1, 1)), [40e3, 20e3]))
    assert figures["correct_reads"] == 1
    figures = rm.summary(rm.measure_reads(two_reads(codes=(2, 2)), [40e3, 20e3]))
    assert figures["correct_reads"] == 1


def test_missing_valid_leaves_access_unmeasured():
    print("leaving access_ns out when a read gives no VALID edge")
    waves = two_reads()
    waves["valid"] = np.where(waves["time"] > 50e-9, 0.0, waves["valid"])
    reads = rm.measure_reads(waves, [40e3, 20e3])
    assert reads[1]["code"] is None
    figures = rm.summary(reads)
    assert "access_ns" not in figures and figures["correct_reads"] == 1


def test_files_round_trip(tmp_path):
    print("reading a wrdata table and a deck")
    write_table(tmp_path / "read.txt", two_reads())
    params = " ".join(f"r{k}=20k" for k in range(1, 17))
    (tmp_path / "run.sp").write_text(f"* deck\n.param {params}\n.param reads=16\n.end\n")
    assert rm.read_plan(tmp_path / "run.sp") == [20e3] * 16
    waves = rm.load_waveforms(tmp_path / "read.txt")
    assert waves["valid"].shape == waves["time"].shape


def test_bad_inputs_fail(tmp_path):
    print("failing on a missing column, a garbled table, a missing row and a wrong read count")
    waves = two_reads()
    write_table(tmp_path / "short.txt", waves, ["time", "vdd", "se"])
    with pytest.raises(rm.MeasureError):
        rm.load_waveforms(tmp_path / "short.txt")
    (tmp_path / "garbled.txt").write_text("time v(vdd)\n0 1.2\nnot numbers\n")
    with pytest.raises(rm.MeasureError):
        rm.load_waveforms(tmp_path / "garbled.txt")
    with pytest.raises(rm.MeasureError):
        rm.load_waveforms(tmp_path / "absent.txt")
    (tmp_path / "run.sp").write_text("* deck\n.param r1=20k r2=40k\n.end\n")
    with pytest.raises(rm.MeasureError):
        rm.read_plan(tmp_path / "run.sp")
    with pytest.raises(rm.MeasureError):
        rm.measure_reads(waves, [40e3, 20e3, 10e3])


def test_plan_of_fewer_reads(tmp_path):
    print("taking the first rows of a deck with fewer reads than rows")
    params = " ".join(f"r{k}={k}k" for k in range(1, 17))
    (tmp_path / "run.sp").write_text(f"* deck\n.param {params}\n.param reads=4 tread=30n\n.end\n")
    assert rm.read_plan(tmp_path / "run.sp") == [1e3, 2e3, 3e3, 4e3]
    for reads in ("0", "17", "2.5"):
        (tmp_path / "bad.sp").write_text(f"* deck\n.param {params}\n.param reads={reads}\n.end\n")
        with pytest.raises(rm.MeasureError):
            rm.read_plan(tmp_path / "bad.sp")
    (tmp_path / "uncounted.sp").write_text(f"* deck\n.param {params}\n.end\n")
    with pytest.raises(rm.MeasureError):
        rm.read_plan(tmp_path / "uncounted.sp")


def test_swapped_latch_and_valid():
    print("catching LATCH and VALID swapped")
    waves = two_reads()
    waves["latch"], waves["valid"] = waves["valid"], waves["latch"]
    reads = rm.measure_reads(waves, [40e3, 20e3])
    assert all(read["latch_valid_ns"] is None for read in reads)
    figures = rm.summary(reads)
    assert "latch_valid_ns" not in figures and "access_ns" not in figures


def deck_with_plan(path, tread="50n", reads=2):
    params = " ".join(f"r{k}=20k" for k in range(1, 17))
    path.write_text(f"* deck\n.param {params}\n.param reads={reads} tread={tread}\n.param tclk=5n tfirst=0.3n\n.end\n")


def test_planned_stop(tmp_path):
    print("computing the planned stop from the deck")
    deck_with_plan(tmp_path / "run.sp")
    assert rm.planned_stop(tmp_path / "run.sp") == pytest.approx(100.3e-9)
    (tmp_path / "bare.sp").write_text("* deck\n.param r1=20k\n.end\n")
    with pytest.raises(rm.MeasureError):
        rm.planned_stop(tmp_path / "bare.sp")


def test_stopped_transient_prints_nothing(tmp_path, capsys):
    print("refusing a transient that stopped early, or a read short of the plan")
    waves = two_reads()
    deck_with_plan(tmp_path / "run.sp", reads=2)
    write_table(tmp_path / "read.txt", waves)
    with pytest.raises(rm.MeasureError):
        rm.check_complete(rm.load_waveforms(tmp_path / "read.txt"), rm.planned_stop(tmp_path / "run.sp"))
    assert rm.main(["read_measure", str(tmp_path)]) == 1
    assert "=" not in capsys.readouterr().out
    # Complete in time but one SE rise short of 16 planned reads
    deck_with_plan(tmp_path / "run.sp", tread="49.85n")
    assert rm.main(["read_measure", str(tmp_path)]) == 1
    assert "=" not in capsys.readouterr().out


def test_se_rise_at_the_end_is_ignored():
    print("ignoring an SE rise on the last nanosecond of the table")
    waves = two_reads()
    cut = waves["time"] <= 100.3e-9 - 0.4e-9
    extended = {name: value[cut] for name, value in waves.items()}
    tail = np.arange(extended["time"][-1] + STEP, 100.3e-9, STEP)
    for name, value in extended.items():
        fill = tail if name == "time" else np.full_like(tail, value[-1])
        extended[name] = np.concatenate([value, fill])
    extended["se"][-5:] = VDD
    assert len(rm.measure_reads(extended, [40e3, 20e3])) == 2


def spiked_bitline(waves, spikes):
    """Bitline at VREF with rectangular excursions of (instant, width, mV)."""
    time = waves["time"]
    bl = np.full_like(time, rm.VREF)
    for instant, width, excursion_mv in spikes:
        bl = np.where((time >= instant) & (time < instant + width), rm.VREF + excursion_mv * 1e-3, bl)
    waves["bl"] = bl
    return waves


def test_bitline_window_known_answer():
    print("counting a bitline excursion inside the window and none just outside it")
    # HOLD falls at SE + 14.6 ns and LATCH rises at SE + 19.6 ns.
    waves = spiked_bitline(two_reads(), [(0.3e-9 + 16.0e-9, 0.5e-9, -12.0),
                                         (0.3e-9 + 14.0e-9, 0.45e-9, -25.0),
                                         (0.3e-9 + 19.8e-9, 1.0e-9, -40.0),
                                         (50.3e-9 + 18.0e-9, 0.3e-9, 8.0),
                                         (50.3e-9 + 5.0e-9, 2.0e-9, 60.0)])
    reads = rm.measure_reads(waves, [40e3, 20e3])
    assert reads[0]["bitline_window_mv"] == pytest.approx(12.0, abs=0.01)
    assert reads[1]["bitline_window_mv"] == pytest.approx(8.0, abs=0.01)
    assert reads[0]["bitline_error_mv"] == pytest.approx(0.0, abs=0.01)
    assert rm.summary(reads)["bitline_window_mv"] == pytest.approx(12.0, abs=0.01)


def test_bitline_window_worst_in_both_orders():
    print("picking the worst bitline window in either order")
    for first, second in ((12.0, 8.0), (8.0, 12.0)):
        waves = spiked_bitline(two_reads(), [(0.3e-9 + 17.0e-9, 0.5e-9, first),
                                             (50.3e-9 + 17.0e-9, 0.5e-9, -second)])
        figures = rm.summary(rm.measure_reads(waves, [40e3, 20e3]))
        assert figures["bitline_window_mv"] == pytest.approx(12.0, abs=0.01)


def test_swapped_hold_edge_gives_no_window():
    print("leaving the bitline window out when HOLD rises where it should fall")
    waves = two_reads()
    waves["hold"] = VDD - waves["hold"]
    reads = rm.measure_reads(waves, [40e3, 20e3])
    assert all("bitline_window_mv" not in read for read in reads)
    figures = rm.summary(reads)
    assert "bitline_window_mv" not in figures
    text = io.StringIO()
    rm.report(reads, figures, out=text)
    out = text.getvalue()
    assert "bitline_window_mv =" not in out and "# bitline_window_mv not measured" in out


def test_hold_after_latch_gives_no_window():
    print("leaving the bitline window out when HOLD falls after LATCH")
    waves = two_reads()
    late = [(start + 20.0e-9, 0) for start in (0.3e-9, 50.3e-9)]
    waves["hold"] = edge_wave(waves["time"], [late[0], (0.3e-9 + 24.6e-9, VDD), late[1],
                                              (50.3e-9 + 24.6e-9, VDD)], VDD)
    figures = rm.summary(rm.measure_reads(waves, [40e3, 20e3]))
    assert "bitline_window_mv" not in figures


def test_missing_or_garbled_hold_fails(tmp_path):
    print("failing on a missing or garbled HOLD column")
    waves = two_reads()
    names = ["time"] + [name for name in waves if name not in ("time", "hold")]
    write_table(tmp_path / "no_hold.txt", waves, names)
    with pytest.raises(rm.MeasureError, match="hold"):
        rm.load_waveforms(tmp_path / "no_hold.txt")
    broken = dict(waves)
    broken["hold"] = np.where(waves["time"] > 20e-9, np.nan, waves["hold"])
    write_table(tmp_path / "nan_hold.txt", broken)
    with pytest.raises(rm.MeasureError):
        rm.load_waveforms(tmp_path / "nan_hold.txt")
    write_table(tmp_path / "text_hold.txt", waves)
    lines = (tmp_path / "text_hold.txt").read_text().splitlines()
    column = lines[0].split().index("v(hold)")
    words = lines[5].split()
    words[column] = "low"
    lines[5] = " ".join(words)
    (tmp_path / "text_hold.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(rm.MeasureError):
        rm.load_waveforms(tmp_path / "text_hold.txt")
