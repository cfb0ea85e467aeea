"""Sequencer bench runner tests"""

import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tb" / "sequencer"))
import run_sequencer as rs

CASES = Path(__file__).resolve().parent / "cases"

# Stand-ins for iverilog and vvp: the compile writes the top name into the image, and the
# simulation prints the log named by FAKE_LOG_<top> and exits with FAKE_EXIT_<top>.
FAKE_IVERILOG = """\
import os, sys
arguments = sys.argv[1:]
if os.environ.get("FAKE_COMPILE_EXIT", "0") != "0":
    print("syntax error")
    sys.exit(int(os.environ["FAKE_COMPILE_EXIT"]))
top = arguments[arguments.index("-s") + 1]
with open(arguments[arguments.index("-o") + 1], "w") as image:
    image.write(top)
"""
FAKE_VVP = """\
import os, sys
top = open(sys.argv[-1]).read().strip()
with open(os.environ["FAKE_LOG_" + top]) as log:
    sys.stdout.write(log.read())
sys.exit(int(os.environ.get("FAKE_EXIT_" + top, "0")))
"""


def case(name):
    return (CASES / name).read_text()


def fake_tools(folder, monkeypatch, bench_log, reset_log):
    tools = folder / "bin"
    tools.mkdir()
    for name, text in (("iverilog", FAKE_IVERILOG), ("vvp", FAKE_VVP)):
        path = tools / name
        path.write_text(f"#!{sys.executable}\n{text}")
        path.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setenv("FAKE_LOG_read_sequencer_tb", str(CASES / bench_log))
    monkeypatch.setenv("FAKE_LOG_reset_tb", str(CASES / reset_log))


def test_known_answers():
    print("parsing bench and reset logs with known counts")
    assert rs.parse_summary(case("sequencer_bench_known.log"), "failures") == 3
    assert rs.parse_summary(case("sequencer_reset_known.log"), "reset_unknowns") == 2


def test_missing_summary():
    print("a bench log without its summary line must fail")
    with pytest.raises(rs.SequencerRunError, match="no 'failures = N' line"):
        rs.parse_summary(case("sequencer_bench_missing.log"), "failures")
    with pytest.raises(rs.SequencerRunError):
        rs.parse_summary(case("sequencer_bench_known.log"), "reset_unknowns")


def test_garbled_count():
    print("garbled counts must fail")
    with pytest.raises(rs.SequencerRunError, match="garbled"):
        rs.parse_summary(case("sequencer_bench_garbled.log"), "failures")
    with pytest.raises(rs.SequencerRunError, match="garbled"):
        rs.parse_summary(case("sequencer_reset_garbled.log"), "reset_unknowns")


def test_inconsistent_summary():
    print("a count that disagrees with the FAIL lines, or a summary that is not last, must fail")
    with pytest.raises(rs.SequencerRunError, match="2 lines start with FAIL"):
        rs.parse_summary(case("sequencer_bench_miscounted.log"), "failures")
    with pytest.raises(rs.SequencerRunError, match="not the last line"):
        rs.parse_summary(case("sequencer_bench_not_last.log"), "failures")


def test_run_folder():
    print("choosing the run folder")
    assert rs.run_folder(["run", "/tmp/a"], {"SIGNOFF_DIR": "/tmp/b"}) == Path("/tmp/b")
    assert rs.run_folder(["run", "/tmp/a"], {}) == Path("/tmp/a")
    assert rs.run_folder(["run"], {}) == rs.DEFAULT_FOLDER


def test_missing_tool(tmp_path, monkeypatch, capsys):
    with capsys.disabled():
        print("a missing simulator must fail without figures")
    monkeypatch.setattr(rs.shutil, "which", lambda name: None if name == "vvp" else "/usr/bin/" + name)
    assert rs.main(["run", str(tmp_path)], {}) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "vvp is not on PATH" in captured.err


def test_figures_from_simulations(tmp_path, monkeypatch, capsys):
    with capsys.disabled():
        print("both figures from stand-in simulations")
    fake_tools(tmp_path, monkeypatch, "sequencer_bench_known.log", "sequencer_reset_known.log")
    assert rs.main(["run", str(tmp_path / "run")], {}) == 0
    assert capsys.readouterr().out == "failures = 3\nreset_unknowns = 2\n"
    assert (tmp_path / "run" / "reset_tb.log").read_text() == case("sequencer_reset_known.log")


def test_crashed_simulation(tmp_path, monkeypatch, capsys):
    with capsys.disabled():
        print("a crashed reset test gives no reset figure and fails")
    fake_tools(tmp_path, monkeypatch, "sequencer_bench_known.log", "sequencer_reset_known.log")
    monkeypatch.setenv("FAKE_EXIT_reset_tb", "3")
    assert rs.main(["run", str(tmp_path / "run")], {}) == 1
    captured = capsys.readouterr()
    assert captured.out == "failures = 3\n"
    assert "exited with code 3" in captured.err


def test_simulation_without_summary(tmp_path, monkeypatch, capsys):
    with capsys.disabled():
        print("a bench that ends without its summary gives no figure and fails")
    fake_tools(tmp_path, monkeypatch, "sequencer_bench_missing.log", "sequencer_reset_known.log")
    assert rs.main(["run", str(tmp_path / "run")], {}) == 1
    captured = capsys.readouterr()
    assert captured.out == "reset_unknowns = 2\n"
    assert "no 'failures = N' line" in captured.err


def test_failed_compile(tmp_path, monkeypatch, capsys):
    with capsys.disabled():
        print("a failed compile gives no figures and fails")
    fake_tools(tmp_path, monkeypatch, "sequencer_bench_known.log", "sequencer_reset_known.log")
    monkeypatch.setenv("FAKE_COMPILE_EXIT", "1")
    assert rs.main(["run", str(tmp_path / "run")], {}) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "the compile of read_sequencer_tb exited with code 1" in captured.err
