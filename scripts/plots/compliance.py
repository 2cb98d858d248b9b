#!/usr/bin/env python3
"""Compliance plot from a recorded run."""

import argparse

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from run_data import WIDTH_INCHES, Record, add_caption, fail, read_table, save

LSB = 100e-9


def main():
    parser = argparse.ArgumentParser(description="Plot full-scale current against the IOUT voltage.")
    parser.add_argument("name", help="run name, as in doc/runs/NAME.rst and build/runs/NAME")
    args = parser.parse_args()

    # read the record and the sweep
    record = Record(args.name, "compliance")
    if len(record.corners) != 1:
        fail(f"expected one corner in {args.name}, found {record.corners}")
    corner = record.corners[0]
    path = record.folder(corner) / "compliance_full.txt"
    print(f"reading {path}")
    data = read_table(path, ["v-sweep", "v(IOUT)", "full"])
    pin = data["v(IOUT)"]
    current = data["full"] * 1e6
    change = (current.max() - current.min()) * 1e-6 / LSB
    print(f"{len(pin)} points, {pin[0]:.2f} V to {pin[-1]:.2f} V, full scale changes by {change:.3f} LSB")

    # current with its change in LSB on the right
    figure, axes = plt.subplots(figsize=(WIDTH_INCHES, 4.2), layout="constrained")
    axes.plot(pin, current, marker="o", markersize=3)
    axes.set_xlabel("IOUT voltage (V)")
    axes.set_ylabel("full-scale current (µA)")
    axes.ticklabel_format(axis="y", useOffset=False)
    axes.grid(True, color="0.85")
    start = current[0]
    right = axes.secondary_yaxis("right", functions=(lambda value: (value - start) * 1e-6 / LSB,
                                                     lambda lsb: start + lsb * LSB * 1e6))
    right.set_ylabel(f"change from {pin[0]:.1f} V (LSB of 100 nA)")
    axes.set_title(f"Full-scale current (code 1023) against IOUT voltage, {corner} ({record.conditions(corner)})",
                   fontsize=10)
    axes.text(0.02, 0.94, f"change over the range: {change:.3f} LSB", transform=axes.transAxes,
              va="top", fontsize=9)
    add_caption(figure, record.caption())

    save(figure, args.name, "scripts/plots/compliance.py", f"build/runs/{args.name} and doc/runs/{args.name}.rst")


if __name__ == "__main__":
    main()
