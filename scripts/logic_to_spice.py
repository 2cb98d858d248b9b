#!/usr/bin/env python3
"""Write the synthesised logic as a SPICE subcircuit of kit standard cells."""

import json
import os
import re
import sys

PORTS = ([f"D{i}" for i in range(10)] + ["UPDATE", "RST_N"]
         + [f"T{i}" for i in range(1, 8)] + [f"B{i}" for i in range(7)] + ["VDDD", "VSS"])
SUPPLIES = {"VDD": "VDDD", "VSS": "VSS"}


def kit_ports(path):
    ports = {}
    with open(path) as handle:
        for line in handle:
            if line.lower().startswith(".subckt"):
                words = line.split()
                ports[words[1]] = words[2:]
    return ports


def spice_name(name):
    match = re.fullmatch(r"\\?([A-Za-z_]+)\[(\d+)\]\s*", name)
    return f"{match.group(1)}{match.group(2)}" if match else name.strip("\\ ")


def main():
    netlist_json, kit_spice, out = sys.argv[1:4]
    with open(netlist_json) as handle:
        module = json.load(handle)["modules"]["emeladder_logic"]
    cell_ports = kit_ports(os.path.expandvars(kit_spice))

    # name every net bit
    names = {}
    for name, port in module["ports"].items():
        for bit in port["bits"]:
            names[bit] = spice_name(name)
    for name, net in sorted(module["netnames"].items(), key=lambda item: item[1]["hide_name"]):
        for index, bit in enumerate(net["bits"]):
            if bit not in names and isinstance(bit, int):
                suffix = f"_{index}" if len(net["bits"]) > 1 else ""
                names[bit] = "n_" + re.sub(r"[^A-Za-z0-9_]", "_", name.strip("\\")) + suffix
    missing = set(PORTS) - set(names.values()) - set(SUPPLIES.values())
    if missing:
        sys.exit(f"logic_to_spice: ports missing from the netlist: {sorted(missing)}")

    # write one line a cell, in the kit's port order
    lines = ["* emeladder_logic as sg13g2_stdcell instances, written by scripts/logic_to_spice.py",
             ".subckt emeladder_logic " + " ".join(PORTS)]
    for index, (name, cell) in enumerate(sorted(module["cells"].items())):
        kind = cell["type"]
        if kind not in cell_ports:
            sys.exit(f"logic_to_spice: {name} is {kind}, which is no kit cell")
        pins = []
        for pin in cell_ports[kind]:
            if pin in SUPPLIES:
                pins.append(SUPPLIES[pin])
            elif pin in cell["connections"]:
                bit = cell["connections"][pin][0]
                if not isinstance(bit, int):
                    sys.exit(f"logic_to_spice: {name}.{pin} is tied to constant {bit}")
                pins.append(names[bit])
            else:
                pins.append(f"n_open_{index}_{pin}")
        lines.append(f"X{index} " + " ".join(pins) + f" {kind}")
    lines.append(".ends emeladder_logic")
    with open(out, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    print(f"logic_to_spice: {len(module['cells'])} cells into {out}")


if __name__ == "__main__":
    main()
