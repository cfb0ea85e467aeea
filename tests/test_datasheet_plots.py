"""Tests of the datasheet plots' inputs"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import datasheet_plots  # noqa: E402
from datasheet_plots import PlotError  # noqa: E402


def test_row_values_known_answer(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\naccess_time,tt,22.2789,ns,schematic\n"
                    "access_time,ss_cold,23.7617,ns,schematic\nbitline_error,tt,9.1,mV,schematic\n")
    assert datasheet_plots.row_values(path, "access_time") == {"tt": 22.2789, "ss_cold": 23.7617}


def test_row_values_refuses_missing_and_garbled(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\naccess_time,tt,fast,ns,schematic\n")
    with pytest.raises(PlotError):
        datasheet_plots.row_values(path, "access_time")
    with pytest.raises(PlotError):
        datasheet_plots.row_values(path, "read_noise")
    with pytest.raises(PlotError):
        datasheet_plots.row_values(tmp_path / "none.csv", "access_time")


def test_offset_samples_keeps_missing_sample(tmp_path):
    for number, text in ((1, "offset_3u75_ua = -0.22\n"), (2, "no trip point\n"), (10, "offset_3u75_ua = 0.05\n")):
        folder = tmp_path / f"tt_sample_{number}"
        folder.mkdir()
        (folder / "run.log").write_text(text)
    assert datasheet_plots.offset_samples(tmp_path) == {1: -0.22, 2: None, 10: 0.05}


def test_offset_samples_refuses_garbled_figure(tmp_path):
    folder = tmp_path / "tt_sample_1"
    folder.mkdir()
    (folder / "run.log").write_text("offset_3u75_ua = minus\n")
    with pytest.raises(PlotError):
        datasheet_plots.offset_samples(tmp_path)
    with pytest.raises(PlotError):
        datasheet_plots.offset_samples(tmp_path / "empty")


def test_error_rates_known_answer_and_garbled(tmp_path):
    path = tmp_path / "error_rate.csv"
    path.write_text("# made by a test\nlevel_ohm,sigma,error_rate\n40000,0.060,0.001500\n40000,0.020,0.000000\n")
    assert datasheet_plots.error_rates(path) == {40000.0: [(0.06, 0.0015), (0.02, 0.0)]}
    path.write_text("level_ohm,sigma,error_rate\n40000,six,0\n")
    with pytest.raises(PlotError):
        datasheet_plots.error_rates(path)
    path.write_text("40000,0.06,0\n")
    with pytest.raises(PlotError):
        datasheet_plots.error_rates(path)
