#!/usr/bin/env python3
"""Typical start point of the core"""

import argparse
import os
import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from emeladder import characterise  # noqa: E402

LIBRARIES = [("cornerMOSlv.lib", "mos_tt"), ("cornerMOShv.lib", "mos_tt"), ("cornerRES.lib", "res_typ"),
             ("cornerCAP.lib", "cap_typ")]


def main():
    parser = argparse.ArgumentParser(description="Solve the core at typical from zero and write its captured nets.")
    parser.add_argument("nodesets", help="nodesets of the core whose start values are all zero")
    parser.add_argument("output")
    parser.add_argument("netlists", nargs="+")
    args = parser.parse_args()

    # typical models, supplies and the leaf cells
    folder = pathlib.Path(args.output).resolve().parent / "start"
    folder.mkdir(parents=True, exist_ok=True)
    models = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models"
    header = folder / "header.spice"
    header.write_text("\n".join([f".lib {models / name} {section}" for name, section in LIBRARIES]
                                + [".temp 27", ".param vdd=3.3", ".param vddd=1.2", ""]))
    netlist = folder / "cells.spice"
    netlist.write_text("\n".join(pathlib.Path(path).read_text() for path in args.netlists))
    characterise.write_spiceinit(folder)

    # nets that the benches' capture blocks record
    nodesets = pathlib.Path(args.nodesets)
    capture = nodesets.with_name(f"{nodesets.stem}_low.spice").read_text()
    captured = re.findall(r"^alterparam (low\d+)=\$&v\(([^)]+)\)$", capture, flags=re.MULTILINE)
    if not captured:
        sys.exit(f"start_point: {nodesets.stem}_low.spice captures no net")

    # code 0 with the pin at 0.8 V, from zero
    deck = ["emeladder start point: the core at typical from zero"]
    # no nodesets: with power_control in the core, the solve from zero converged without them
    # and failed in every stepping with them, depending on the order of the netlist's devices
    deck += [line for line in characterise.core_lines(header, netlist, nodesets=nodesets.resolve())
             if not line.startswith(".include") or str(nodesets.resolve()) not in line]
    deck += ["Xload IOUT load_drive 0 pin_load", ".option reltol=1e-4", ".control", "op",
             "let offset = v(xdut.xloop.node) - v(xdut.xloop.dumpbus)", "echo value offset $&offset"]
    deck += [f"echo value {name} $&v({net})" for name, net in captured]
    deck += ["echo value done 1", ".endc", ".end", ""]
    try:
        values = characterise.run_ngspice(folder, "start", "\n".join(deck))
    except characterise.SimulationError as error:
        sys.exit(f"start_point: {error}")
    if abs(values["offset"]) > 1e-3:
        sys.exit(f"start_point: NODE is {values['offset'] * 1e3:.3g} mV off DUMPBUS, so the loop does not regulate")

    lines = ["* Typical start point of the core, written by scripts/start_point.py", "* net volts"]
    lines += [f"{net} {values[name]:.6g}" for name, net in captured]
    pathlib.Path(args.output).write_text("\n".join(lines) + "\n")
    print(f"start_point: {len(captured)} nets of the core at typical into {args.output}")


if __name__ == "__main__":
    main()
