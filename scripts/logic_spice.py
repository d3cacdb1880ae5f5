#!/usr/bin/env python3
"""Cell-level SPICE netlist of a synthesised module."""

import argparse
import json
import re
import sys

SUPPLY_PINS = {"VDD": "VDDD", "VSS": "VSSD"}


class NetlistError(Exception):
    pass


def read_subckt_pins(path):
    """Return {cell: [pins in subcircuit order]} from a SPICE library."""
    pins = {}
    current = None
    with open(path) as library:
        for raw in library:
            line = raw.strip()
            if current is not None and line.startswith("+"):
                pins[current].extend(line[1:].split())
                continue
            current = None
            words = line.split()
            if len(words) >= 2 and words[0].lower() == ".subckt":
                current = words[1]
                pins[current] = [word for word in words[2:] if "=" not in word]
    if not pins:
        raise NetlistError(f"no .subckt found in {path}")
    return pins


def port_bit_names(module):
    """Name every bit of every port, buses as NAME<index> from the MSB down."""
    names = []
    for port, info in module["ports"].items():
        bits = info["bits"]
        if len(bits) == 1:
            names.append((port, info["direction"], bits[0]))
            continue
        offset = module.get("netnames", {}).get(port, {}).get("offset", 0)
        for index in reversed(range(len(bits))):
            names.append((f"{port}{index + offset}", info["direction"], bits[index]))
    return names


def spice_name(name):
    return re.sub(r"[^A-Za-z0-9_]", "_", name)


def build_netlist(design, cell_pins, top, source=""):
    """Return the SPICE text of module top."""
    modules = design.get("modules")
    if not isinstance(modules, dict) or top not in modules:
        raise NetlistError(f"module {top} not in the netlist")
    module = modules[top]

    # Name the nets, ports first
    net_names = {}
    ports = port_bit_names(module)
    for name, _, bit in ports:
        if isinstance(bit, str):
            raise NetlistError(f"port bit {name} is tied to constant {bit}")
        if bit in net_names:
            raise NetlistError(f"ports {net_names[bit]} and {name} share one net")
        net_names[bit] = spice_name(name)
    for name, info in sorted(module.get("netnames", {}).items()):
        if info.get("hide_name"):
            continue
        for index, bit in enumerate(info["bits"]):
            if isinstance(bit, int) and bit not in net_names:
                suffix = f"_{index}" if len(info["bits"]) > 1 else ""
                net_names[bit] = spice_name(name + suffix)

    def net(bit, where):
        if isinstance(bit, str):
            raise NetlistError(f"{where} is tied to constant {bit}")
        return net_names.setdefault(bit, f"n{bit}")

    # Place the cells in subcircuit pin order
    lines = []
    for number, (instance, cell) in enumerate(sorted(module["cells"].items())):
        kind = cell["type"]
        if kind not in cell_pins:
            raise NetlistError(f"cell {kind} ({instance}) has no subcircuit")
        connections = cell["connections"]
        nodes = []
        for pin in cell_pins[kind]:
            if pin in SUPPLY_PINS:
                nodes.append(SUPPLY_PINS[pin])
            elif pin in connections:
                bits = connections[pin]
                if len(bits) != 1:
                    raise NetlistError(f"pin {pin} of {instance} is {len(bits)} bits wide")
                nodes.append(net(bits[0], f"pin {pin} of {instance}"))
            elif cell.get("port_directions", {}).get(pin, "output") == "output":
                nodes.append(f"unconnected_{number}_{pin}")
            else:
                raise NetlistError(f"input {pin} of {instance} is not connected")
        unknown = set(connections) - set(cell_pins[kind])
        if unknown:
            raise NetlistError(f"{instance} connects pins {sorted(unknown)} that {kind} lacks")
        lines.append(f"X{number} " + " ".join(nodes) + f" {kind}")

    header = [f"* {top} on sg13g2_stdcell, written by scripts/logic_spice.py{source}"]
    names = [spice_name(name) for name, _, _ in ports] + ["VDDD", "VSSD"]
    port_lines = [f".subckt {top}"] + ["+ " + " ".join(names[i:i + 8]) for i in range(0, len(names), 8)]
    return "\n".join(header + port_lines + lines + [".ends", ""])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="Yosys JSON netlist")
    parser.add_argument("library", help="SPICE library of the cells")
    parser.add_argument("output", help="SPICE file to write")
    parser.add_argument("--top", default="adc_ctrl")
    args = parser.parse_args(argv)

    print(f"logic_spice: reading {args.netlist}")
    try:
        with open(args.netlist) as handle:
            design = json.load(handle)
        cell_pins = read_subckt_pins(args.library)
        text = build_netlist(design, cell_pins, args.top, f" from {args.netlist}")
    except (OSError, ValueError, KeyError, NetlistError) as error:
        print(f"logic_spice: {error}", file=sys.stderr)
        return 1
    with open(args.output, "w") as handle:
        handle.write(text)
    print(f"logic_spice: wrote {text.count(chr(10) + 'X')} cells to {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
