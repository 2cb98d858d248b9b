#!/usr/bin/env python3
"""Code sweep plot from a recorded run, transistors beside the model."""

import argparse
import csv

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from run_data import ROOT, WIDTH_INCHES, Record, add_caption, fail, save

COLUMNS = ["code", "transistor_a", "model_a", "transistor_dnl_lsb", "model_dnl_lsb",
           "transistor_inl_lsb", "model_inl_lsb"]


def read_sweep(path):
    shown = path.relative_to(ROOT)
    if not path.is_file():
        fail(f"no sweep table {shown}")
    with open(path, newline="") as handle:
        rows = list(csv.reader(handle))
    if not rows or rows[0] != COLUMNS:
        fail(f"{shown} has columns {rows[0] if rows else []}, expected {COLUMNS}")
    if len(rows) != 1025:
        fail(f"{shown} has {len(rows) - 1} codes, expected 1024")
    try:
        data = np.array([[float(word) for word in row] for row in rows[1:]])
    except ValueError as error:
        fail(f"can't parse {shown}: {error}")
    if not np.all(np.isfinite(data)) or not np.array_equal(data[:, 0], np.arange(1024)):
        fail(f"{shown} holds values that are not finite or codes out of order")
    return {name: data[:, index] for index, name in enumerate(COLUMNS)}


def main():
    parser = argparse.ArgumentParser(description="Plot current, DNL and INL against code.")
    parser.add_argument("name", help="run name, as in doc/runs/NAME.rst and build/runs/NAME")
    parser.add_argument("--sample", default="1", help="mismatch sample of the run to plot")
    args = parser.parse_args()

    # read the record and the sample's table
    record = Record(args.name, "sweep")
    folder = ROOT / "build" / "runs" / args.name / "spec" / "sweep" / f"{record.corners[0]}_sample_{args.sample}"
    print(f"reading {folder / 'sweep.csv'}")
    data = read_sweep(folder / "sweep.csv")
    code = data["code"]
    print(f"transistors: worst |DNL| {np.abs(data['transistor_dnl_lsb'][1:]).max():.3f} LSB, "
          f"worst |INL| {np.abs(data['transistor_inl_lsb']).max():.3f} LSB")

    # current, DNL and INL, transistors and model
    figure, (top, middle, bottom) = plt.subplots(3, 1, figsize=(WIDTH_INCHES, 7.0), sharex=True,
                                                 layout="constrained")
    top.plot(code, data["transistor_a"] * 1e6, linewidth=1)
    top.set_ylabel("IOUT current (µA)")
    for axes, key, label in ((middle, "dnl", "DNL (LSB)"), (bottom, "inl", "INL (LSB)")):
        axes.plot(code[1:], data[f"transistor_{key}_lsb"][1:], linewidth=0.8, label="transistors")
        axes.plot(code[1:], data[f"model_{key}_lsb"][1:], linewidth=0.8, linestyle="--",
                  label="model fed with the same draw")
        axes.set_ylabel(label)
        axes.axhline(0, color="0.6", linewidth=0.6)
    middle.legend(loc="upper right", fontsize=8)
    bottom.set_xlabel("code")
    bottom.set_xticks(range(0, 1025, 128))
    for axes in (top, middle, bottom):
        axes.grid(True, color="0.85")
    top.set_title(f"One mismatch draw at {record.corners[0]}, sample {args.sample}, pin at 0.8 V "
                  "(DNL to the code below, end-point INL)", fontsize=10)
    add_caption(figure, record.caption() + f", sample {args.sample}")

    save(figure, args.name, "scripts/plots/sweep.py", f"build/runs/{args.name} and doc/runs/{args.name}.rst")


if __name__ == "__main__":
    main()
