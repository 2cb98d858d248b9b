#!/usr/bin/env python3
"""Nodesets of the analog core for the DC benches."""

import argparse
import pathlib
import re
import sys

DEVICES = {"sg13_hv_nmos", "sg13_hv_pmos", "rppd", "cap_cmim"}

# latch nets of the steering cells, as a share of their own rail for a switch line b
LATCH_NETS = {
    "steer_branch": {
        "inb": "vddd*(1-{b})", "q": "vdd*{b}", "qb": "vdd*(1-{b})",
        "gon": "vdd*{b}", "gdump": "vdd*(1-{b})", "sgon": "vdd*{b}", "sgdump": "vdd*(1-{b})",
    },
    "steer_leg": {
        "inb": "vddd*(1-{b})", "q": "vdd*{b}", "qb": "vdd*(1-{b})",
        "gon": "vdd*{b}", "gdump": "vdd*(1-{b})", "ngon": "vdd*{b}", "bgon": "vdd*(1-{b})",
        "ngdump": "vdd*(1-{b})", "bgdump": "vdd*{b}", "sgon": "0", "sgdump": "0",
    },
}

# series nodes between two switches that are driven to a rail while their switch line is
# high and float between two off transistors while it is low: the rail, or the start point
# of their pin end, which is taken at code 0 with every line low. The branch's SGDUMP2 is
# driven to VDD at code 0 and floats near it, under the leakage of MPAGDUMP, while its line
# is high, so it keeps the start point's value as any other net.
HALF_DRIVEN_NETS = {
    "steer_leg": {"pgon": "vdd", "sgdump2": "0"},
    "steer_branch": {"sgon2": "vdd"},
}

# power-down logic and the OFF lines, at their levels with EN high, VDDD and the bias present
POWER_NETS = {
    "power_control": {
        "enb": "0", "el": "vdd", "elb": "0", "db": "0", "dbb": "vdd", "bb": "0", "bbb": "vdd",
        "off0": "0", "n1": "0", "n2": "0", "s1": "vdd", "d1": "0", "d1b": "vdd", "s2": "vdd", "d2": "0",
        "d2b": "vdd", "tc": "0", "tcb": "vdd", "tcc": "0", "tc2": "0", "tc2b": "vdd", "tc2c": "0",
        "tcn": "0", "tq": "0", "tm": "0.9", "gs": "0", "os": "vdd", "rs": "vdd", "hs": "vdd/2", "bs": "vdd/2",
        "h1": "vdd", "h2": "vdd", "u1": "vdd*1/8", "u2": "vdd*2/8", "u3": "vdd*3/8", "u4": "vdd*4/8", "u5": "vdd*5/8",
        "u6": "vdd*6/8", "u7": "vdd*7/8", "b1": "vdd*1/8", "b2": "vdd*2/8", "b3": "vdd*3/8", "b4": "vdd*4/8", "b5": "vdd*5/8",
        "b6": "vdd*6/8", "b7": "vdd*7/8",
    },
    "emeladder_loop": {
        "off": "0", "on": "vdd", "dlo": "0", "ok_r": "vdd", "off_g": "0", "off_h": "0", "off_b": "0",
        "ok_b": "vdd",
    },
}

# cells whose inner nets are left free, because their layout view renames them
FREE_CELLS = {"msb_array"}


def read_subcircuits(paths):
    cells = {}
    for path in paths:
        name = None
        lines = pathlib.Path(path).read_text().splitlines()
        joined = []
        for line in lines:
            if line.startswith("+") and joined:
                joined[-1] += " " + line[1:]
            else:
                joined.append(line)
        for line in joined:
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            keyword = words[0].lower()
            if keyword == ".subckt":
                name = words[1].lower()
                ports = [word.lower() for word in words[2:] if "=" not in word]
                cells[name] = {"ports": ports, "instances": []}
            elif keyword == ".ends":
                name = None
            elif name and keyword.startswith("x"):
                nets = [word.lower() for word in words[1:] if "=" not in word]
                cells[name]["instances"].append((keyword, nets[:-1], nets[-1]))
    return cells


def walk(cells, cell, prefix, bindings, found):
    """Collect every inner net below cell as (hierarchical name, cell, net, bindings)."""
    entry = cells[cell]
    inner = set()
    for instance, nets, model in entry["instances"]:
        for net in nets:
            if net not in entry["ports"] and net != "0":
                inner.add(net)
    for net in sorted(inner):
        found.append((f"{prefix}.{net}", cell, net, bindings))
    for instance, nets, model in entry["instances"]:
        if model in DEVICES or model not in cells:
            continue
        child = cells[model]
        if len(child["ports"]) != len(nets):
            sys.exit(f"nodesets: {instance} in {cell} has {len(nets)} nets, {model} has {len(child['ports'])} ports")
        names = {port: (f"{prefix}.{net}" if net in inner else bindings.get(net, net))
                 for port, net in zip(child["ports"], nets)}
        walk(cells, model, f"{prefix}.{instance}", names, found)


def switch_parameter(line):
    match = re.fullmatch(r"(?:.*\.)?([tb])(\d)", line)
    if not match:
        sys.exit(f"nodesets: switch line {line} is not one of T1..T7 or B0..B6")
    return f"{match.group(1)}{match.group(2)}"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("top", help="subcircuit under the bench instance")
    parser.add_argument("prefix", help="bench instance name, for example xdut")
    parser.add_argument("output")
    parser.add_argument("netlists", nargs="+")
    parser.add_argument("--start", help="start point of the captured nets, from scripts/start_point.py")
    parser.add_argument("--start-under", default="", help="instance of the top inside the start point's core")
    args = parser.parse_args()

    cells = read_subcircuits(args.netlists)
    if args.top not in cells:
        sys.exit(f"nodesets: no subcircuit {args.top} in the netlists")
    found = []
    walk(cells, args.top, args.prefix, {}, found)

    # split the nets into latch, common-node and free ones
    fixed, captured, recorded = [], [], []
    for name, cell, net, bindings in found:
        # bus nets can't be named in a vector, so they are left free
        if cell in FREE_CELLS or "[" in net:
            continue
        if cell in POWER_NETS and net in POWER_NETS[cell]:
            # the pull-up stacks and floating series nodes are taken from the start point once
            # there is one, and the logic nets keep their levels, which follow the corner's supply
            if args.start and re.fullmatch(r"[ub]\d|hs|bs|tm", net):
                captured.append(name)
            else:
                fixed.append((name, POWER_NETS[cell][net]))
                if not args.start:
                    # the start point records their levels too
                    recorded.append(name)
        elif cell == "power_control":
            sys.exit(f"nodesets: power_control net {net} has no level in POWER_NETS")
        elif cell in LATCH_NETS and net in LATCH_NETS[cell]:
            bit = switch_parameter(bindings["in"])
            fixed.append((name, LATCH_NETS[cell][net].format(b=bit)))
        else:
            captured.append(name)

    # a branch common node, and the switches' node above the switch cascode, sit at the
    # pin while the branch is on, or below their dump level, which caps them
    steered, switched, half_driven = {}, {}, {}
    for name, cell, net, bindings in found:
        if cell in HALF_DRIVEN_NETS and net in HALF_DRIVEN_NETS[cell]:
            half_driven[name] = (switch_parameter(bindings["in"]), HALF_DRIVEN_NETS[cell][net])
        if cell == "steer_branch" and net in LATCH_NETS[cell]:
            steered[bindings["com"]] = switch_parameter(bindings["in"])
        if cell == "steer_branch" and net == "comi":
            switched[name] = switch_parameter(bindings["in"])

    # first guess of the captured nets, zero or the typical start point
    start = {}
    if args.start:
        for line in pathlib.Path(args.start).read_text().splitlines():
            if line.strip() and not line.startswith("*"):
                net, value = line.split()
                start[net] = float(value)
        # the loop bench's nets sit one level higher than in the core
        if args.start_under:
            inside = f"{args.prefix}.{args.start_under}."
            start = {f"{args.prefix}.{net[len(inside):]}": value for net, value in start.items() if net.startswith(inside)}
        if missing := [name for name in captured if name not in start]:
            sys.exit(f"nodesets: {args.start} has no start value for {missing[0]}")

    lines = [f"* Nodesets of {args.top} under {args.prefix}, written by scripts/nodesets.py",
             "* Latch nets follow the switch-line parameters. Every other net takes the value",
             "* that the start point of its pin end found, captured by the capture blocks,",
             f"* and before that {'the typical start point' if start else 'zero'}.", ""]
    lines.append(".param side=0")
    for index, name in enumerate(captured):
        guess = f"{start.get(name, 0):.6g}"
        lines.append(f".param low{index}={guess} high{index}={guess}")
    for name, expression in fixed:
        lines.append(f".nodeset v({name})={{{expression}}}")
    for index, name in enumerate(captured):
        start = f"(1-side)*low{index}+side*high{index}"
        if name in half_driven:
            bit, rail = half_driven[name]
            lines.append(f".nodeset v({name})={{{bit}*{rail}+(1-{bit})*({start})}}")
        elif name in steered or name in switched:
            bit = steered.get(name) or switched[name]
            lines.append(f".nodeset v({name})={{{bit}*min(pin,{start})+(1-{bit})*({start})}}")
        else:
            lines.append(f".nodeset v({name})={{{start}}}")
    output = pathlib.Path(args.output)
    output.write_text("\n".join(lines) + "\n")

    # capture blocks, one for each pin end
    for end in ("low", "high"):
        capture = [f"* Capture of the {end} pin end's start point, written by scripts/nodesets.py", ".control"]
        capture += [f"alterparam {end}{index}=$&v({name})" for index, name in enumerate(captured + recorded)]
        capture += [".endc", ""]
        output.with_name(f"{output.stem}_{end}.spice").write_text("\n".join(capture))
    print(f"nodesets: {len(fixed)} latch and {len(captured)} captured nets into {output}")


if __name__ == "__main__":
    main()
