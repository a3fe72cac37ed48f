#!/usr/bin/env python3
"""Sequencer gate netlist to SPICE."""

import argparse
import json
import os
import re
import sys
from pathlib import Path

SUPPLY_PINS = {"VPWR": "vddd", "VPB": "vddd", "VGND": "vssd", "VNB": "vssd"}
CONSTANTS = {"0": "vssd", "1": "vddd"}


class NetlistError(Exception):
    pass


def default_cell_library():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        return None
    return (Path(pdk_root) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "spice"
            / "sky130_fd_sc_hd.spice")


def read_cell_pins(path):
    """Return the pin order of every .subckt in a SPICE library."""
    pins = {}
    current = None
    for raw in Path(path).read_text().splitlines():
        line = raw.strip()
        if line.startswith("+") and current is not None:
            pins[current].extend(line[1:].split())
            continue
        current = None
        words = line.split()
        if words and words[0].lower() == ".subckt":
            current = words[1]
            pins[current] = words[2:]
    if not pins:
        raise NetlistError(f"no .subckt found in {path}")
    return pins


def spice_name(name):
    return re.sub(r"[^A-Za-z0-9_]", "_", name).strip("_").lower()


def bit_name(name, index, width):
    return name if width == 1 else f"{name}{index}"


def port_list(module):
    """Flatten the ports in declaration order, buses LSB first."""
    ports = []
    for name, port in module["ports"].items():
        bits = port["bits"]
        for index, bit in enumerate(bits):
            ports.append((bit_name(spice_name(name), index, len(bits)), bit,
                          port["direction"]))
    return ports


def name_nets(module, ports):
    """Give every bit a node name, ports first, then public wires."""
    names = {}
    taken = set(CONSTANTS.values()) | {"0"}
    for name, bit, direction in ports:
        if isinstance(bit, str):
            raise NetlistError(f"port {name} is tied to constant {bit}")
        if bit in names:
            raise NetlistError(f"ports {names[bit]} and {name} share one net")
        if name in taken:
            raise NetlistError(f"port name {name} clashes with a supply")
        names[bit] = name
        taken.add(name)
    for wire, net in sorted(module["netnames"].items()):
        if net.get("hide_name", 0):
            continue
        bits = net["bits"]
        for index, bit in enumerate(bits):
            if isinstance(bit, str) or bit in names:
                continue
            name = bit_name(spice_name(wire), index, len(bits))
            if name and name not in taken:
                names[bit] = name
                taken.add(name)
    return names


def node_for(bit, names):
    if isinstance(bit, str):
        if bit not in CONSTANTS:
            raise NetlistError(f"undriven bit {bit!r} in the gate netlist")
        return CONSTANTS[bit]
    return names.setdefault(bit, f"n{bit}")


def instance_lines(module, names, cell_pins):
    lines = []
    for index, (cell_name, cell) in enumerate(sorted(module["cells"].items()), start=1):
        cell_type = cell["type"]
        if cell_type not in cell_pins:
            raise NetlistError(f"cell {cell_type} ({cell_name}) is not in the SPICE library")
        connections = cell["connections"]
        nodes = []
        for pin in cell_pins[cell_type]:
            if pin in SUPPLY_PINS:
                nodes.append(SUPPLY_PINS[pin])
            elif pin in connections:
                bits = connections[pin]
                if len(bits) != 1:
                    raise NetlistError(f"pin {pin} of {cell_name} is {len(bits)} bits wide")
                nodes.append(node_for(bits[0], names))
            else:
                raise NetlistError(f"pin {pin} of {cell_name} ({cell_type}) is not connected")
        unknown = set(connections) - set(cell_pins[cell_type])
        if unknown:
            raise NetlistError(f"{cell_name} connects pins {sorted(unknown)} that "
                               f"{cell_type} does not have")
        lines.append(wrap(f"x{index}", nodes + [cell_type]))
    return lines


def wrap(head, words, width=100):
    lines = [head]
    for word in words:
        if len(lines[-1]) + 1 + len(word) > width:
            lines.append("+")
        lines[-1] += " " + word
    return "\n".join(lines)


def write_netlist(json_path, cell_library, output, top, subckt):
    design = json.loads(Path(json_path).read_text())
    modules = design.get("modules", {})
    if top not in modules:
        raise NetlistError(f"module {top} not found in {json_path}")
    module = modules[top]
    if not module.get("cells"):
        raise NetlistError(f"module {top} has no cells")

    cell_pins = read_cell_pins(cell_library)
    ports = port_list(module)
    names = name_nets(module, ports)
    instances = instance_lines(module, names, cell_pins)

    counts = {}
    for cell in module["cells"].values():
        counts[cell["type"]] = counts.get(cell["type"], 0) + 1

    header = [
        f"* {subckt}: generated by scripts/seq_netlist.py from {Path(json_path).name}",
        "* (Yosys gate netlist of rtl/sequencer.sv and rtl/black_level.sv), do not edit.",
        f"* {len(instances)} sky130_fd_sc_hd cells, to be used with the kit's "
        "sky130_fd_sc_hd.spice.",
        "",
    ]
    body = [wrap(f".subckt {subckt}", [name for name, _, _ in ports] + ["vddd", "vssd"])]
    body += instances
    body += [f".ends {subckt}", ""]
    Path(output).parent.mkdir(parents=True, exist_ok=True)
    Path(output).write_text("\n".join(header + body))
    return len(instances), counts


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("json", help="Yosys JSON netlist (write_json)")
    parser.add_argument("output", help="SPICE file to write")
    parser.add_argument("--cells", default=default_cell_library(),
                        help="kit SPICE library of sky130_fd_sc_hd cells")
    parser.add_argument("--top", default="sequencer")
    parser.add_argument("--subckt", default="sequencer_hd")
    args = parser.parse_args(argv)

    if not args.cells:
        print("seq_netlist: PDK_ROOT is not set and --cells is not given", file=sys.stderr)
        return 2
    print(f"seq_netlist: reading {args.json}")
    try:
        total, counts = write_netlist(args.json, args.cells, args.output, args.top,
                                      args.subckt)
    except (OSError, ValueError, NetlistError) as error:
        print(f"seq_netlist: {error}", file=sys.stderr)
        return 1
    flops = sum(count for cell, count in counts.items() if "__df" in cell)
    print(f"seq_netlist: wrote {args.output} with {total} cells ({flops} flip-flops)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
