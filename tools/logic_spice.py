#!/usr/bin/env python3
"""Write the synthesised logic as a SPICE subcircuit of sky130_fd_sc_hd cells.

Usage: logic_spice.py NETLIST.json CELLS.spice OUT.spice PORT...

The ports are named in the order wanted on the .subckt line, buses MSB first.

Yosys' own write_spice takes pin order from Liberty, which differs from the kit's
.subckt order, so pins are matched here by name.
"""

import json
import re
import sys

SUPPLIES = {"VPWR": "VDD", "VPB": "VDD", "VGND": "VSS", "VNB": "VSS"}


def cell_ports(path):
    ports = {}
    with open(path) as text:
        for line in text:
            match = re.match(r"\.subckt\s+(sky130_fd_sc_hd__\w+)\s+(.*)", line, re.I)
            if match:
                ports[match[1]] = match[2].split()
    return ports


def scalar(name, index, width):
    return name if width == 1 else f"{name}{index}"


def convert(netlist, ports, order):
    modules = netlist["modules"]
    tops = [name for name, module in modules.items() if module.get("attributes", {}).get("top")]
    if len(tops) != 1:
        raise SystemExit(f"expected one top module, found {tops}")
    top = tops[0]
    module = modules[top]

    names = {}
    pins = []
    if sorted(order) != sorted(module["ports"]):
        raise SystemExit(f"ports {order} do not match the netlist's {sorted(module['ports'])}")
    for name in order:
        port = module["ports"][name]
        width = len(port["bits"])
        for index, bit in reversed(list(enumerate(port["bits"]))):
            names[bit] = scalar(name, index, width)
            pins.append(names[bit])
    for name, net in sorted(module["netnames"].items()):
        width = len(net["bits"])
        for index, bit in enumerate(net["bits"]):
            if isinstance(bit, int) and bit not in names:
                names[bit] = "n_" + re.sub(r"\W", "_", scalar(name, index, width)).strip("_")

    lines = [f"* {top}: written by tools/logic_spice.py from the Yosys netlist", "",
             f".subckt {top} VDD VSS " + " ".join(pins)]
    for number, (instance, cell) in enumerate(sorted(module["cells"].items()), 1):
        kind = cell["type"]
        if kind not in ports:
            raise SystemExit(f"{instance}: {kind} is not a sky130_fd_sc_hd cell")
        nodes = []
        for pin in ports[kind]:
            if pin in SUPPLIES:
                nodes.append(SUPPLIES[pin])
                continue
            bits = cell["connections"].get(pin)
            if not bits or len(bits) != 1 or not isinstance(bits[0], int):
                raise SystemExit(f"{instance}: pin {pin} of {kind} is not connected to one net")
            nodes.append(names[bits[0]])
        lines.append(f"x{number} " + " ".join(nodes) + f" {kind}")
    lines += [f".ends {top}", ""]
    return "\n".join(lines)


def main(arguments):
    if len(arguments) < 4:
        raise SystemExit(__doc__)
    with open(arguments[0]) as text:
        netlist = json.load(text)
    spice = convert(netlist, cell_ports(arguments[1]), arguments[3:])
    with open(arguments[2], "w") as out:
        out.write(spice)


if __name__ == "__main__":
    main(sys.argv[1:])
