"""Tests of the mapped-netlist to SPICE step."""

import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

import netlist_supplies  # noqa: E402

CELLS = """\
* two cells in the kit's style
.subckt inv Y A VDD VSS
.ends
.subckt flop Q CLK D
+ RESET_B VDD VSS
.ends
"""


def netlist(**changes):
    """A flop whose output is inverted onto a 2-bit bus port, as Yosys writes it."""
    module = {
        "ports": {
            "CLK": {"direction": "input", "bits": [2]},
            "OUT": {"direction": "output", "bits": [3, 4]},
            "IN": {"direction": "input", "offset": 1, "bits": [5]},
            "RST_N": {"direction": "input", "bits": [6]},
        },
        "cells": {
            "$abc$1": {"type": "inv", "connections": {"A": [7], "Y": [3]}},
            "$auto$2": {
                "type": "flop",
                "connections": {"RESET_B": [6], "D": [5], "Q": [7], "CLK": [2]},
            },
            "$abc$3": {"type": "inv", "connections": {"Y": [4], "A": [8]}},
        },
        "netnames": {
            "state": {"hide_name": 0, "bits": [7]},
            "$abc$hidden": {"hide_name": 1, "bits": [8]},
        },
    }
    module.update(changes)
    return {"modules": {"top": module}}


ORDER = ["VDD", "VSS", "CLK", "RST_N", "IN", "OUT0", "OUT1"]


def convert(net, order=ORDER):
    return netlist_supplies.write_spice(net, netlist_supplies.read_cell_ports(CELLS), "top", order)


def test_reads_continued_subckt_lines():
    ports = netlist_supplies.read_cell_ports(CELLS)
    assert ports == {"inv": ["Y", "A", "VDD", "VSS"], "flop": ["Q", "CLK", "D", "RESET_B", "VDD", "VSS"]}


def test_instances_follow_cell_port_order_with_supplies():
    lines = convert(netlist()).splitlines()
    assert lines[1] == ".subckt top VDD VSS CLK RST_N IN OUT0 OUT1"
    assert lines[2] == "X1 OUT0 state VDD VSS inv"
    assert lines[3] == "X2 state CLK IN RST_N VDD VSS flop"
    assert lines[4] == "X3 OUT1 net8 VDD VSS inv"
    assert lines[-1] == ".ends"


def test_port_order_is_taken_as_given():
    order = ["VDD", "VSS", "OUT1", "OUT0", "IN", "RST_N", "CLK"]
    assert convert(netlist(), order).splitlines()[1] == ".subckt top " + " ".join(order)


def test_missing_port_fails():
    with pytest.raises(netlist_supplies.NetlistError, match="OUT1"):
        convert(netlist(), ORDER[:-1])


def test_unknown_cell_fails():
    net = netlist()
    net["modules"]["top"]["cells"]["$abc$1"]["type"] = "nand9"
    with pytest.raises(netlist_supplies.NetlistError, match="nand9"):
        convert(net)


def test_constant_on_pin_fails():
    net = netlist()
    net["modules"]["top"]["cells"]["$abc$3"]["connections"]["A"] = ["1"]
    with pytest.raises(netlist_supplies.NetlistError, match="constant"):
        convert(net)


def test_missing_pin_fails():
    net = netlist()
    del net["modules"]["top"]["cells"]["$auto$2"]["connections"]["RESET_B"]
    with pytest.raises(netlist_supplies.NetlistError, match="RESET_B"):
        convert(net)


def test_shorted_ports_fail():
    net = netlist()
    net["modules"]["top"]["ports"]["OUT"]["bits"] = [3, 3]
    with pytest.raises(netlist_supplies.NetlistError, match="one net"):
        convert(net)


def test_library_without_subckt_fails():
    with pytest.raises(netlist_supplies.NetlistError):
        netlist_supplies.read_cell_ports("* nothing here\n")


def test_command_writes_file(tmp_path, capsys):
    (tmp_path / "n.json").write_text(json.dumps(netlist()))
    (tmp_path / "cells.spice").write_text(CELLS)
    output = tmp_path / "top.spice"
    status = netlist_supplies.main([
        str(tmp_path / "n.json"), "--cells", str(tmp_path / "cells.spice"),
        "--top", "top", "--ports", " ".join(ORDER), "-o", str(output),
    ])
    assert status == 0
    assert output.read_text().count("\nX") == 3
    assert "3 cells" in capsys.readouterr().out


@pytest.mark.parametrize("text", ["", "{not json", '{"modules": {}}', '{"modules": {"top": {}}}'])
def test_command_fails_on_garbled_netlist(tmp_path, text):
    (tmp_path / "n.json").write_text(text)
    (tmp_path / "cells.spice").write_text(CELLS)
    output = tmp_path / "top.spice"
    status = netlist_supplies.main([
        str(tmp_path / "n.json"), "--cells", str(tmp_path / "cells.spice"),
        "--top", "top", "--ports", " ".join(ORDER), "-o", str(output),
    ])
    assert status == 1
    assert not output.exists()


def test_command_fails_on_missing_input(tmp_path):
    status = netlist_supplies.main([
        str(tmp_path / "absent.json"), "--cells", str(tmp_path / "absent.spice"),
        "--top", "top", "--ports", " ".join(ORDER), "-o", str(tmp_path / "top.spice"),
    ])
    assert status == 1
