#!/usr/bin/env python3
import argparse
import glob
import os
import re
import sys

POWER = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}
CONSTANTS = {"1'b0": "vss", "1'b1": "vdd"}
IDENTIFIER = r"\\\S+|[A-Za-z_][\w$]*(?:\[\d+\])?"


class NetlistError(Exception):
    pass


def kit_cells(paths):
    """{cell: (ports, holds transistors)} from the kit's SPICE files."""
    cells = {}
    for path in paths:
        with open(path, errors="replace") as handle:
            text = handle.read().replace("\n+", " ")
        for name, ports, body in re.findall(r"(?im)^\.subckt\s+(\S+)([^\n]*)\n(.*?)^\.ends", text, re.S):
            devices = [line for line in body.splitlines() if line.strip() and line.strip()[0] not in "*."]
            cells[name] = (ports.split(), bool(devices))
    return cells


def bare(name):
    """A Verilog identifier without its escape."""
    return name[1:].strip() if name.startswith("\\") else name.strip()


def read_verilog(text):
    """(module, ports, instances, assignments) of a flat netlist as OpenROAD writes it."""
    text = re.sub(r"//[^\n]*|/\*.*?\*/", "", text, flags=re.S)
    module = re.search(r"\bmodule\s+(\S+)\s*\((.*?)\);(.*?)\bendmodule\b", text, re.S)
    if not module:
        raise NetlistError("no module in the netlist")
    body = module[3]
    ports = []
    for direction, width, names in re.findall(r"(?m)^\s*(input|output|inout)\s+(\[\d+:\d+\])?\s*([^;]+);", body):
        for name in names.split(","):
            name = bare(name)
            if width:
                high, low = map(int, width[1:-1].split(":"))
                step = -1 if high >= low else 1
                ports += [(direction, f"{name}[{bit}]") for bit in range(high, low + step, step)]
            else:
                ports.append((direction, name))
    assignments = [(bare(left), bare(right)) for left, right in re.findall(rf"\bassign\s+({IDENTIFIER})\s*=\s*({IDENTIFIER}|1'b[01])\s*;", body)]
    instances = []
    for cell, name, pins in re.findall(rf"(?m)^\s*(\w+)\s+({IDENTIFIER})\s*\((.*?)\)\s*;", body, re.S):
        if cell in ("input", "output", "inout", "wire", "assign", "module"):
            continue
        connections = {pin: bare(net) for pin, net in re.findall(rf"\.(\w+)\s*\(\s*({IDENTIFIER}|1'b[01])?\s*\)", pins) if net}
        instances.append((cell, bare(name), connections))
    return module[1], ports, instances, assignments


def node(name):
    """A SPICE node for a Verilog net: bus bits lose their brackets (code[4] is code4)."""
    name = re.sub(r"\[(\d+)\]$", r"\1", name)
    return re.sub(r"[^\w]", "_", name)


def convert(text, kit, source, order, clock=None):
    module, ports, instances, assignments = read_verilog(text)
    alias = {}

    def final(net):
        while net in alias:
            net = alias[net]
        return net

    port_names = {name for _, name in ports}
    for left, right in assignments:
        left, right = final(left), final(right)
        if left in port_names and right in port_names and left != right:
            raise NetlistError(f"assign joins the ports {left} and {right}")
        if left in port_names:
            alias[right] = left
        else:
            alias[left] = right

    nodes = {}

    def spice_node(net):
        net = final(net)
        if net in CONSTANTS:
            return CONSTANTS[net]
        name = node(net)
        if nodes.setdefault(name, net) != net:
            raise NetlistError(f"the nets {nodes[name]} and {net} would share the node {name}")
        return name

    lines, left_out, pins = [], {}, {}
    for cell, name, connections in instances:
        if cell not in kit:
            raise NetlistError(f"{cell} ({name}) is not a kit cell")
        cell_ports, has_devices = kit[cell]
        if not has_devices:
            left_out[cell] = left_out.get(cell, 0) + 1
            continue
        if unknown := set(connections) - set(cell_ports):
            raise NetlistError(f"{name} ({cell}) has no pin {', '.join(sorted(unknown))}")
        wires = []
        for pin in cell_ports:
            if pin in POWER:
                wires.append(POWER[pin])
            elif pin in connections:
                wires.append(spice_node(connections[pin]))
                pins.setdefault(final(connections[pin]), []).append((cell, name, pin))
            else:
                wires.append(node(f"{name}_{pin}_open"))
        lines.append(f"x{node(name)} {' '.join(wires)} {cell}")

    if clock is not None:
        gates = pins.get(clock, [])
        if len(gates) != 1 or not re.fullmatch(r"sky130_fd_sc_hd__and2b?_\d+", gates[0][0]) or gates[0][2] not in ("A", "B"):
            found = ", ".join(f"{name}/{pin} ({cell})" for cell, name, pin in gates) or "nothing"
            raise NetlistError(f"{clock} must drive one and2 or and2b gate alone, and drives {found}")

    port_nodes = {spice_node(name) for _, name in ports}
    if sorted(order) != sorted(port_nodes):
        raise NetlistError(f"the netlist's ports are {' '.join(sorted(port_nodes))}, not {' '.join(order)}")
    if missing := [name for _, name in ports if final(name) not in pins]:
        raise NetlistError(f"the ports {', '.join(missing)} reach no cell")
    header = [
        f"* {module}: written by flow/netlist_to_spice.py from {source}; generated, do not edit",
        "* Power pins go to vdd and vss. Cells without transistors are left out: "
        + (", ".join(f"{count} {cell}" for cell, count in sorted(left_out.items())) or "none") + ".",
        f"* {len(lines)} cells",
        "",
        f".subckt {module} vdd vss {' '.join(order)}",
    ]
    return "\n".join(header + lines + [".ends", ""])


def main(argv=None):
    parser = argparse.ArgumentParser(description="gate netlist to a SPICE subcircuit of kit cells")
    parser.add_argument("netlist")
    parser.add_argument("--ports", required=True, help="the subcircuit's ports after vdd and vss, in order")
    parser.add_argument("--clock", help="port that must drive one and2 clock gate alone")
    arguments = parser.parse_args(argv)
    library = os.path.expandvars("$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/*.spice")
    paths = sorted(glob.glob(library))
    if not paths:
        print(f"netlist_to_spice: no kit netlists at {library}", file=sys.stderr)
        return 1
    try:
        with open(arguments.netlist) as handle:
            text = handle.read()
        sys.stdout.write(convert(text, kit_cells(paths), arguments.netlist, arguments.ports.split(), arguments.clock))
    except (OSError, NetlistError) as error:
        print(f"netlist_to_spice: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
