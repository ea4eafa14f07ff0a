#!/usr/bin/env python3
"""Yosys JSON netlist of brace_logic to a SPICE subcircuit of SG13G2 standard cells."""

import argparse
import json
import re
import sys

TOP = "brace_logic"
BUSES = {"CODE": 8, "SEL": 19}
PORTS = (["VDDL", "VSS", "CLK", "RST_N", "TEST_EN"]
         + [f"CODE{i}" for i in range(7, -1, -1)]
         + [f"SEL{i}" for i in range(18, -1, -1)])
SUPPLIES = {"VDD": "VDDL", "VSS": "VSS"}


class NetlistError(Exception):
    pass


def read_subckts(path):
    """Pin order of every .subckt in a SPICE library, continuation lines joined."""
    with open(path) as handle:
        text = re.sub(r"\n\+", " ", handle.read())
    pins = {}
    for line in text.splitlines():
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt":
            pins[fields[1]] = fields[2:]
    if not pins:
        raise NetlistError(f"no .subckt in {path}")
    return pins


def spice_safe(name):
    return re.sub(r"[^A-Za-z0-9_]", "_", name).strip("_")


def net_names(module):
    """One SPICE name per bit: the port bit, else the shortest public name, else n<bit>."""
    names = {}
    for port, info in module["ports"].items():
        width = len(info["bits"])
        if port in BUSES and width != BUSES[port] or port not in BUSES and width != 1:
            raise NetlistError(f"port {port} is {width} bits wide")
        for index, bit in enumerate(info["bits"]):
            if not isinstance(bit, int):
                raise NetlistError(f"port {port} is tied to a constant")
            names[bit] = f"{port}{index}" if port in BUSES else port

    candidates = {}
    for name, info in module["netnames"].items():
        if info.get("hide_name"):
            continue
        offset = info.get("offset", 0)
        width = len(info["bits"])
        for index, bit in enumerate(info["bits"]):
            if not isinstance(bit, int) or bit in names:
                continue
            label = f"{name}_{index + offset}" if width > 1 else name
            # prefer the top level's own names to those of flattened gates
            rank = (name.count("."), len(label))
            if bit not in candidates or rank < candidates[bit][0]:
                candidates[bit] = (rank, spice_safe(label))

    used = set(names.values())
    for bit, (_, label) in sorted(candidates.items()):
        if label in used or label in SUPPLIES.values():
            label = f"{label}_{bit}"
        names[bit] = label
        used.add(label)
    return names


def convert(design, cell_pins):
    try:
        module = design["modules"][TOP]
    except KeyError:
        raise NetlistError(f"module {TOP} is missing from the JSON netlist") from None
    expected_ports = {"CLK", "RST_N", "TEST_EN", "CODE", "SEL"}
    if set(module["ports"]) != expected_ports:
        raise NetlistError(f"ports {sorted(module['ports'])}, expected {sorted(expected_ports)}")

    names = net_names(module)

    def net(bit):
        if not isinstance(bit, int):
            raise NetlistError(f"constant {bit!r} left in the netlist; tie cells are missing")
        return names.setdefault(bit, f"n{bit}")

    instances = []
    used_names = set()
    for cell_name, cell in sorted(module["cells"].items()):
        kind = cell["type"]
        if kind not in cell_pins:
            raise NetlistError(f"{cell_name} is a {kind}, which the kit's SPICE library lacks")
        connections = cell["connections"]
        directions = cell.get("port_directions", {})
        extra = set(connections) - set(cell_pins[kind])
        if extra:
            raise NetlistError(f"{cell_name} ({kind}) has pins {sorted(extra)} the kit's cell lacks")

        outputs = [pin for pin in cell_pins[kind] if directions.get(pin) == "output" and pin in connections]
        if not outputs:
            raise NetlistError(f"{cell_name} ({kind}) drives nothing")
        label = "X" + net(connections[outputs[0]][0])
        if label in used_names:
            label = f"{label}_{len(used_names)}"
        used_names.add(label)

        nodes = []
        for pin in cell_pins[kind]:
            if pin in SUPPLIES:
                nodes.append(SUPPLIES[pin])
            elif pin in connections:
                bits = connections[pin]
                if len(bits) != 1:
                    raise NetlistError(f"{cell_name} pin {pin} has {len(bits)} bits")
                nodes.append(net(bits[0]))
            elif directions.get(pin) == "output":
                nodes.append(f"{label}_{pin}_open")
            else:
                raise NetlistError(f"{cell_name} ({kind}) input {pin} is unconnected")
        instances.append((label, nodes, kind))
    return instances


def write_spice(instances, source, handle):
    handle.write(f"* brace_logic on SG13G2 standard cells, converted from {source}\n")
    handle.write("* cell supplies are VDDL and VSS; include the kit's sg13g2_stdcell.spice\n\n")
    handle.write(f".subckt {TOP} " + " ".join(PORTS[:5]) + "\n")
    handle.write("+ " + " ".join(PORTS[5:13]) + "\n")
    handle.write("+ " + " ".join(PORTS[13:]) + "\n")
    for label, nodes, kind in instances:
        handle.write(f"{label} {' '.join(nodes)} {kind}\n")
    handle.write(f".ends {TOP}\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("json", help="netlist written by Yosys write_json")
    parser.add_argument("cells", help="the kit's sg13g2_stdcell.spice")
    parser.add_argument("output", help="SPICE netlist to write")
    args = parser.parse_args(argv)

    try:
        with open(args.json) as handle:
            design = json.load(handle)
        instances = convert(design, read_subckts(args.cells))
    except (OSError, ValueError, NetlistError) as error:
        sys.exit(f"json_to_spice: {error}")

    with open(args.output, "w") as handle:
        write_spice(instances, args.json, handle)
    print(f"json_to_spice: {len(instances)} cells to {args.output}")


if __name__ == "__main__":
    main()
