#!/usr/bin/env python3
"""Mapped netlist to SPICE with supplies."""

import argparse
import json
import re
import sys
from pathlib import Path

SUPPLIES = ("VDD", "VSS")


class NetlistError(Exception):
    pass


def read_cell_ports(spice_text):
    """Return {cell: [port, ...]} from the .subckt lines of a cell library."""
    lines = []
    for raw in spice_text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)

    cells = {}
    for line in lines:
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            cells[words[1]] = [word for word in words[2:] if "=" not in word]
    if not cells:
        raise NetlistError("cell library has no .subckt lines")
    return cells


def spice_name(name):
    """Node name with bus brackets and Yosys escapes made SPICE-safe."""
    name = name.lstrip("\\")
    name = re.sub(r"\[(\d+)\]$", r"\1", name)
    return re.sub(r"[^A-Za-z0-9_]", "_", name)


def bit_names(module):
    """Name every net bit: port bits first, then public wires, then net<id>."""
    names = {}

    for port, info in module["ports"].items():
        bits = info["bits"]
        offset = info.get("offset", 0)
        for index, bit in enumerate(bits):
            if isinstance(bit, str):
                raise NetlistError(f"port {port} is tied to constant {bit}")
            name = port if len(bits) == 1 else f"{port}{offset + index}"
            if bit in names:
                raise NetlistError(f"port bits {names[bit]} and {name} are one net")
            names[bit] = name

    taken = set(names.values()) | set(SUPPLIES)
    for wire, info in module.get("netnames", {}).items():
        if info.get("hide_name", 1):
            continue
        bits = info["bits"]
        offset = info.get("offset", 0)
        for index, bit in enumerate(bits):
            if isinstance(bit, str) or bit in names:
                continue
            name = spice_name(wire if len(bits) == 1 else f"{wire}[{offset + index}]")
            if name in taken:
                name = f"{name}_{bit}"
            names[bit] = name
            taken.add(name)
    return names


def net_of(names, bit, where):
    if isinstance(bit, str):
        raise NetlistError(f"{where} is tied to constant {bit}, map it to a tie cell")
    if bit not in names:
        names[bit] = f"net{bit}"
    return names[bit]


def write_spice(netlist, cell_ports, top, port_order):
    """Return the SPICE text of module top, ports in port_order."""
    modules = netlist.get("modules")
    if not isinstance(modules, dict) or top not in modules:
        raise NetlistError(f"netlist has no module {top}")
    module = modules[top]
    names = bit_names(module)

    # Check the port list against the module
    module_ports = {names[bit] for info in module["ports"].values() for bit in info["bits"]}
    wanted = set(port_order)
    if len(wanted) != len(port_order):
        raise NetlistError("port order names a port twice")
    if wanted != module_ports | set(SUPPLIES):
        missing = sorted((module_ports | set(SUPPLIES)) - wanted)
        extra = sorted(wanted - module_ports - set(SUPPLIES))
        raise NetlistError(f"port order does not match {top}: missing {missing}, unknown {extra}")

    # Write one instance per cell
    # Pins are matched by name against the cell's own .subckt line, because
    # Yosys keeps no fixed pin order for Liberty cells and the kit's SPICE adds
    # VDD and VSS that the Verilog cells lack.
    lines = [f"* {top} mapped to kit cells", f".subckt {top} {' '.join(port_order)}"]
    for number, (cell, info) in enumerate(module["cells"].items(), start=1):
        kind = info["type"]
        if kind not in cell_ports:
            raise NetlistError(f"cell {kind} has no SPICE subcircuit")
        connections = info["connections"]
        pins = [pin for pin in cell_ports[kind] if pin not in SUPPLIES]
        if set(pins) != set(connections):
            raise NetlistError(f"{cell} ({kind}) pins {sorted(connections)} differ from {pins}")
        nodes = []
        for pin in cell_ports[kind]:
            if pin in SUPPLIES:
                nodes.append(pin)
                continue
            bits = connections[pin]
            if len(bits) != 1:
                raise NetlistError(f"{cell} pin {pin} has {len(bits)} bits")
            nodes.append(net_of(names, bits[0], f"{cell} pin {pin}"))
        lines.append(f"X{number} {' '.join(nodes)} {kind}")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("json", type=Path, help="Yosys write_json netlist")
    parser.add_argument("--cells", type=Path, required=True, help="kit cell SPICE library")
    parser.add_argument("--top", required=True)
    parser.add_argument("--ports", required=True, help="subcircuit ports in order, bus bits as T1")
    parser.add_argument("-o", "--output", type=Path, required=True)
    args = parser.parse_args(argv)

    try:
        netlist = json.loads(args.json.read_text())
        cell_ports = read_cell_ports(args.cells.read_text())
        text = write_spice(netlist, cell_ports, args.top, args.ports.split())
    except (OSError, ValueError, KeyError, TypeError, NetlistError) as error:
        print(f"netlist_supplies: {type(error).__name__}: {error}", file=sys.stderr)
        return 1

    args.output.write_text(text)
    count = text.count("\nX")
    print(f"netlist_supplies: wrote {args.output} with {count} cells")
    return 0


if __name__ == "__main__":
    sys.exit(main())
