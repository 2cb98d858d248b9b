#!/usr/bin/env python3
"""Full-scale step plot from a recorded run."""

import argparse
import re

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from run_data import WIDTH_INCHES, Record, add_caption, fail, read_table, save

LSB = 100e-9
BAND = 0.5 * LSB
LOAD_VOLTS = 1.5
LOAD_OHMS = 1e3
EDGES = [("0 to 1023", 26.2e-6), ("1023 to 0", 34.2e-6)]
BEFORE = 0.25e-6
AFTER = 2.5e-6


def window_mean(time, value, start, end):
    """Time-weighted mean over [start, end], as ngspice's meas avg takes it."""
    inside = (time > start) & (time < end)
    grid = np.concatenate(([start], time[inside], [end]))
    samples = np.interp(grid, time, value)
    return np.sum(np.diff(grid) * (samples[1:] + samples[:-1]) / 2) / (end - start)


def settle_time(time, current, edge, final):
    """Time from the edge to the last entry into the band, before the final-value window."""
    inside = (time > edge) & (time < edge + 7e-6)
    times, outside = time[inside], np.abs(current[inside] - final) - BAND
    above = np.nonzero(outside > 0)[0]
    if len(above) == 0:
        fail(f"the current never left its band after the edge at {edge * 1e6:.1f} us")
    last = above[-1]
    if last + 1 >= len(times):
        fail(f"the current is still outside its band 7 us after the edge at {edge * 1e6:.1f} us")
    share = outside[last] / (outside[last] - outside[last + 1])
    return times[last] + share * (times[last + 1] - times[last]) - edge


def bench_figures(log):
    """Settling time (us) and final current (uA) that the bench printed for each timed edge."""
    if not log.is_file():
        fail(f"no log {log}")
    found = re.findall(r"^edge (\d+) at \S+ s: settles in (\S+) us to (\S+) uA", log.read_text(), re.MULTILINE)
    figures = {int(edge): (float(settle), float(final)) for edge, settle, final in found}
    if 0 not in figures or 1 not in figures:
        fail(f"{log} has no settling line for edge 0 or edge 1")
    return figures


def main():
    parser = argparse.ArgumentParser(description="Plot the full-scale steps, 0 to 1023 and 1023 to 0.")
    parser.add_argument("name", help="run name, as in doc/runs/NAME.rst and build/runs/NAME")
    args = parser.parse_args()

    # read the record and the transient
    record = Record(args.name, "settling")
    if len(record.corners) != 1:
        fail(f"expected one corner in {args.name}, found {record.corners}")
    corner = record.corners[0]
    path = record.folder(corner) / "settling_iout.txt"
    print(f"reading {path}")
    data = read_table(path, ["time", "v(IOUT)"])
    time = data["time"]
    current = (LOAD_VOLTS - data["v(IOUT)"]) / LOAD_OHMS
    if np.any(np.diff(time) <= 0) or time[-1] < EDGES[-1][1] + 8e-6:
        fail(f"{path} does not hold a rising time axis that reaches {(EDGES[-1][1] + 8e-6) * 1e6:.1f} us")
    printed = bench_figures(record.folder(corner) / "run.log")
    print(f"{len(time)} points to {time[-1] * 1e6:.1f} us")

    figure, axes = plt.subplots(2, 2, sharex="col", figsize=(WIDTH_INCHES, 6.2), layout="constrained",
                                height_ratios=[1, 1.2])
    for column, (label, edge) in enumerate(EDGES):
        # final value and settling time, checked against the bench's own
        final = window_mean(time, current, edge + 7e-6, edge + 8e-6)
        settle = settle_time(time, current, edge, final)
        bench_settle, bench_final = printed[column]
        print(f"code {label}: settles in {settle * 1e6:.3f} us to {final * 1e6:.4f} uA "
              f"(bench printed {bench_settle:.3f} us, {bench_final:.4f} uA)")
        if abs(settle * 1e6 - bench_settle) > 0.02 or abs(final * 1e6 - bench_final) > 1e-3:
            fail(f"code {label}: the written current disagrees with the bench's printed settling")

        # current, then its error in LSB with the band
        shown = (time > edge - BEFORE) & (time < edge + AFTER)
        from_edge = (time[shown] - edge) * 1e6
        top, bottom = axes[0, column], axes[1, column]
        top.plot(from_edge, current[shown] * 1e6, color="tab:blue")
        top.set_title(f"code {label} (UPDATE edge at {edge * 1e6:.1f} µs)", fontsize=10)
        error = (current[shown] - final) / LSB
        bottom.axhspan(-0.5, 0.5, color="tab:green", alpha=0.2, linewidth=0, label="±0.5 LSB of the final value")
        bottom.plot(from_edge, error, color="tab:blue")
        bottom.set_ylim(-4, 4)
        bottom.axvline(settle * 1e6, color="tab:red", linestyle="--", linewidth=1)
        bottom.text(settle * 1e6 + 0.1, 3.4, f"within 0.5 LSB after {settle * 1e6:.2f} µs", color="tab:red",
                    fontsize=9, va="top")
        top.axvline(settle * 1e6, color="tab:red", linestyle="--", linewidth=1)
        final_text = f"{final * 1e6:.3f} µA" if abs(final) >= 1e-6 else f"{final * 1e9:.1f} nA"
        top.text(0.98, 0.5, f"final {final_text}", transform=top.transAxes, ha="right", fontsize=9)
        bottom.set_xlabel("time from the UPDATE edge (µs)")
        bottom.set_xlim(-BEFORE * 1e6, AFTER * 1e6)
        for each in (top, bottom):
            each.grid(True, color="0.85")

    # labels and caption
    axes[0, 0].set_ylabel("IOUT current (µA)")
    axes[1, 0].set_ylabel("current − final value (LSB)")
    axes[1, 0].legend(loc="lower right", fontsize=8.5)
    figure.suptitle(f"Full-scale steps into 1.5 V through 1 kΩ with 5 pF, {corner} ({record.conditions(corner)})",
                    fontsize=10)
    add_caption(figure, record.caption())

    save(figure, args.name, "scripts/plots/settling.py", f"build/runs/{args.name} and doc/runs/{args.name}.rst")


if __name__ == "__main__":
    main()
