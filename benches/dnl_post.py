#!/usr/bin/env python3
"""Carry DNL and zero-code current from the sweeps that the dnl deck wrote."""

import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from emeladder import linearity  # noqa: E402

MSB_CARRIES = [128, 256, 384, 512, 640, 768, 896]
LADDER_CARRIES = [32, 64, 928, 960]


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    worst_dnl = None
    zero_current = 0.0
    for side, name in ((0, "low"), (1, "high")):
        path = folder / f"sweep_{side}.txt"
        if not path.exists():
            sys.exit(f"dnl_post: {path} is missing")
        # the deck writes each current less code x 100 nA, to keep its digits
        residuals = linearity.parse_sweep(path.read_text())
        points = {code: code * 100e-9 + residual for code, residual in residuals.items()}
        values, worst = linearity.carry_dnl(points, MSB_CARRIES + LADDER_CARRIES)
        for carry in sorted(values):
            print(f"dnl_post: pin {name}, carry {carry}: {values[carry]:+.4f} LSB")
        if worst_dnl is None or abs(values[worst]) > abs(worst_dnl):
            worst_dnl = values[worst]
        zero_current = max(zero_current, abs(points[0]))
        print(f"lsb_{name}_na = {linearity.lsb(points) * 1e9:.4f}")

    # report the worst of both pin voltages
    print(f"carry_dnl_lsb = {abs(worst_dnl):.4f}")
    print(f"zero_current_na = {zero_current * 1e9:.3f}")


if __name__ == "__main__":
    main()
