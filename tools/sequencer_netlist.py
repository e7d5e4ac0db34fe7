#!/usr/bin/env python3
"""Sequencer gate netlist generator."""

import argparse
import os
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from benches.logic.run import CELL_LIBRARY, RTL, BenchError, synthesise  # noqa: E402

KIT_NETLIST = "spice/sky130_fd_sc_hd.spice"
OUTPUT = ROOT / "cells" / "sequencer.spice"
BUILD = ROOT / "build" / "sequencer_netlist"
SUBCIRCUIT = "sequencer"
# Yosys's supply ports, added by the synthesis, and each cell's supply pins
SUPPLY_PORTS = {"VPWR": "vddd", "VGND": "vss"}
SUPPLY_PINS = {"VPWR": "vddd", "VPB": "vddd", "VGND": "vss", "VNB": "vss"}
CONSTANTS = {"1'h0": "vss", "1'b0": "vss", "1'h1": "vddd", "1'b1": "vddd"}
NAME = r"[A-Za-z_][A-Za-z0-9_]*"


class NetlistError(Exception):
    """An input that cannot be mapped onto the kit's cells."""


def kit_ports(text):
    """Each cell's ports in the order of its .subckt line, continuation lines joined."""
    joined = re.sub(r"\n\+", " ", text)
    ports = {}
    for line in joined.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            ports[words[1]] = [word for word in words[2:] if "=" not in word]
    if not ports:
        raise NetlistError("the kit's netlist has no .subckt lines")
    return ports


def statements(text):
    """The Verilog netlist's statements without comments; endmodule must close it."""
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    parts = [" ".join(part.split()) for part in text.split(";")]
    last = parts.pop()
    if last != "endmodule":
        raise NetlistError(f"the netlist does not end with endmodule: '{last[:60]}'")
    return [part for part in parts if part]


def read_verilog(text):
    """The module's name, ports, net widths and instances of a write_verilog -noattr netlist."""
    parts = statements(text)
    header = re.fullmatch(rf"module ({NAME}) ?\(([^()]*)\)", parts[0]) if parts else None
    if header is None:
        raise NetlistError("the netlist does not begin with a module header")
    module = header.group(1)
    ports = [port.strip() for port in header.group(2).split(",")]
    directions, widths, instances = {}, {}, []
    for part in parts[1:]:
        declaration = re.fullmatch(rf"(input|output|inout|wire) (?:\[(\d+):(\d+)\] )?({NAME}(?: ?, ?{NAME})*)", part)
        instance = re.fullmatch(rf"({NAME}) ({NAME}) ?\((.*)\)", part)
        if declaration:
            kind, high, low, names = declaration.groups()
            for name in re.split(r" ?, ?", names):
                if kind != "wire":
                    directions[name] = kind
                if high is not None:
                    widths[name] = tuple(sorted((int(low), int(high))))
                else:
                    widths.setdefault(name, None)
        elif instance:
            cell, name, body = instance.groups()
            pins = {}
            for connection in re.split(r" ?, ?", body.strip()):
                pin = re.fullmatch(rf"\.({NAME}) ?\((.*)\)", connection)
                if pin is None:
                    raise NetlistError(f"instance {name}: cannot read the connection '{connection}'")
                if pin.group(1) in pins:
                    raise NetlistError(f"instance {name}: pin {pin.group(1)} is connected twice")
                pins[pin.group(1)] = pin.group(2).strip()
            instances.append((cell, name, pins))
        else:
            raise NetlistError(f"cannot read the statement '{part[:80]}'")
    if missing := [port for port in ports if port not in directions]:
        raise NetlistError(f"the ports {', '.join(missing)} have no direction")
    if not instances:
        raise NetlistError("the netlist has no cells")
    return module, ports, widths, instances


def net_name(net, widths):
    """The SPICE node of a Verilog net, bus bit or constant, and the supply that it is, if any."""
    if net in CONSTANTS:
        return CONSTANTS[net], True
    if net in SUPPLY_PORTS:
        raise NetlistError(f"the supply {net} is connected as a signal")
    bit = re.fullmatch(rf"({NAME}) ?\[(\d+)\]", net)
    if bit:
        name, index = bit.group(1), int(bit.group(2))
        if not widths.get(name) or not widths[name][0] <= index <= widths[name][1]:
            raise NetlistError(f"the net {net} is not a bit of a declared bus")
        return f"{name}_{index}", False
    if re.fullmatch(NAME, net) and net in widths and widths[net] is None:
        return net, False
    if not net:
        raise NetlistError("a pin is left unconnected")
    raise NetlistError(f"the net '{net}' is not a declared one-bit net, bus bit or constant")


def spice_lines(verilog, ports_of_cells):
    """The subcircuit's lines, each instance's pins in its cell's .subckt order."""
    module, ports, widths, instances = read_verilog(verilog)
    if not set(SUPPLY_PORTS) <= set(ports):
        raise NetlistError(f"module {module} has no {' and '.join(SUPPLY_PORTS)} ports")
    signals = [port for port in ports if port not in SUPPLY_PORTS]
    if buses := [port for port in signals if widths.get(port)]:
        raise NetlistError(f"the ports {', '.join(buses)} are buses")
    # SPICE nodes ignore case, so no two Verilog nets may meet in one node
    owners = {node: node for node in SUPPLY_PINS.values()}

    def node_of(net):
        node, supply = net_name(net, widths)
        owner = owners.setdefault(node.lower(), node if supply else net)
        if owner != (node if supply else net):
            raise NetlistError(f"the nets {owner} and {net} both become the node {node}")
        return node

    lines = [f".subckt {SUBCIRCUIT} {' '.join(map(node_of, signals))} {SUPPLY_PORTS['VPWR']} {SUPPLY_PORTS['VGND']}"]
    names = [name.lower() for _, name, _ in instances]
    if len(set(names)) != len(names):
        raise NetlistError("two instances share a name, as SPICE reads names")
    for cell, name, pins in instances:
        if cell not in ports_of_cells:
            raise NetlistError(f"instance {name}: the kit has no cell {cell}")
        order = ports_of_cells[cell]
        if stray := [pin for pin in pins if pin not in order]:
            raise NetlistError(f"instance {name}: {cell} has no pin {', '.join(stray)}")
        if given := [pin for pin in pins if pin in SUPPLY_PINS]:
            raise NetlistError(f"instance {name}: the supply pins {', '.join(given)} are connected in the netlist")
        if unmapped := [pin for pin in order if pin not in pins and pin not in SUPPLY_PINS]:
            raise NetlistError(f"instance {name}: the pins {', '.join(unmapped)} of {cell} are not mapped")
        nodes = [SUPPLY_PINS[pin] if pin in SUPPLY_PINS else node_of(pins[pin]) for pin in order]
        lines.append(" ".join([f"x{name}", *nodes, cell]))
    lines.append(f".ends {SUBCIRCUIT}")
    return lines, len(instances)


def build(verilog, kit_text):
    """The generated file's text."""
    ports_of_cells = kit_ports(kit_text)
    lines, count = spice_lines(verilog, ports_of_cells)
    header = [
        "* Sequencer gates",
        "* generated by tools/sequencer_netlist.py from rtl/sequencer.sv,",
        f"* synthesised by Yosys onto {count} sky130_fd_sc_hd cells",
        "",
    ]
    return "\n".join(header + lines) + "\n", count


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--output", type=pathlib.Path, default=OUTPUT)
    output = parser.parse_args().output.resolve()
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise NetlistError("PDK_ROOT is not set")
    cells = os.path.join(pdk, CELL_LIBRARY)
    kit_path = os.path.join(cells, KIT_NETLIST)
    if not os.path.isfile(kit_path):
        raise NetlistError(f"the kit's netlist {kit_path} is missing")

    # synthesis
    os.chdir(ROOT)
    BUILD.mkdir(parents=True, exist_ok=True)
    print(f"sequencer_netlist: synthesising {RTL} onto sky130_fd_sc_hd", flush=True)
    verilog = synthesise(cells, str(BUILD))

    # pin mapping
    print(f"sequencer_netlist: mapping pins onto {kit_path}", flush=True)
    with open(kit_path, encoding="utf-8", errors="replace") as handle:
        text, count = build(verilog, handle.read())
    output.write_text(text)
    print(f"sequencer_netlist: wrote {output} with {count} cells")


if __name__ == "__main__":
    try:
        main()
    except (NetlistError, BenchError, OSError) as error:
        print(f"sequencer_netlist: {error}", file=sys.stderr)
        sys.exit(1)
