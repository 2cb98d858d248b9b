#!/usr/bin/env python3
"""Loop gain plot from a recorded run."""

import argparse
import re

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from run_data import WIDTH_INCHES, Record, add_caption, fail, read_table, save

COLOURS = {"tt": "tab:blue", "slow": "tab:red", "slow_hot": "tab:orange", "fast": "tab:green"}


def crossover(frequency, gain_db, phase_deg):
    """First 0 dB fall, interpolated linearly in frequency as ngspice's meas does."""
    falls = np.nonzero((gain_db[:-1] > 0) & (gain_db[1:] <= 0))[0]
    if len(falls) == 0:
        return None
    index = falls[0]
    share = gain_db[index] / (gain_db[index] - gain_db[index + 1])
    where = frequency[index] + share * (frequency[index + 1] - frequency[index])
    return where, float(np.interp(where, frequency, phase_deg))


def bench_figures(folder):
    """Crossover (MHz) and margin (deg) that the bench printed for code 0 at the low end."""
    log = folder / "run.log"
    if not log.is_file():
        fail(f"no log {log}")
    found = re.search(r"pin end 0, ladder code 0: crossover (\S+) MHz, margin (\S+) deg", log.read_text())
    if not found:
        fail(f"{log} has no line for ladder code 0 at pin end 0")
    return float(found.group(1)), float(found.group(2))


def main():
    parser = argparse.ArgumentParser(description="Plot the loop gain and phase at ladder code 0, pin at 0.8 V.")
    parser.add_argument("name", help="run name, as in doc/runs/NAME.rst and build/runs/NAME")
    args = parser.parse_args()

    record = Record(args.name, "stability")
    figure, (gain_axes, phase_axes) = plt.subplots(2, 1, sharex=True, figsize=(WIDTH_INCHES, 6.4),
                                                   layout="constrained", height_ratios=[1, 1])

    for corner in record.corners:
        # read the loop and check its crossover against the bench's own
        path = record.folder(corner) / "loop_code0_low.txt"
        print(f"reading {path}")
        data = read_table(path, ["frequency", "loop_db", "loop_phase"])
        frequency, gain, phase = data["frequency"], data["loop_db"], data["loop_phase"]
        found = crossover(frequency, gain, phase)
        if found is None:
            fail(f"the loop gain in {path} never falls through 0 dB")
        where, phase_there = found
        margin = 180 + phase_there
        printed_mhz, printed_margin = bench_figures(record.folder(corner))
        print(f"{corner}: crossover {where / 1e6:.4g} MHz, margin {margin:.2f} deg "
              f"(bench printed {printed_mhz:.4g} MHz, {printed_margin:.2f} deg)")
        if abs(where / 1e6 - printed_mhz) > 0.01 * printed_mhz or abs(margin - printed_margin) > 0.5:
            fail(f"{corner}: the written loop disagrees with the bench's printed crossover and margin")

        # gain and phase, with the crossover marked on both
        colour = COLOURS.get(corner)
        conditions = record.conditions(corner).removeprefix(f"{corner}, ")
        label = f"{corner} ({conditions}): {where / 1e6:.2f} MHz, margin {margin:.1f}°"
        gain_axes.semilogx(frequency, gain, color=colour)
        phase_axes.semilogx(frequency, phase, color=colour, label=label)
        gain_axes.plot(where, 0, "o", color=colour, markersize=5)
        phase_axes.plot(where, phase_there, "o", color=colour, markersize=5)
        phase_axes.vlines(where, -180, phase_there, color=colour, linestyle=":", linewidth=1.2)

    # axes
    gain_axes.axhline(0, color="0.4", linewidth=0.8)
    phase_axes.axhline(-180, color="0.4", linewidth=0.8)
    gain_axes.set_ylabel("loop gain (dB)")
    phase_axes.set_ylabel("loop phase (°)")
    phase_axes.set_xlabel("frequency (Hz)")
    phase_axes.set_yticks(np.arange(-360, 1, 45))
    phase_axes.set_ylim(-360, 0)
    for axes in (gain_axes, phase_axes):
        axes.grid(True, which="major", color="0.85")
        axes.grid(True, which="minor", color="0.93", linewidth=0.5)
    phase_axes.legend(title="corner: crossover, phase margin (dotted to −180°)", fontsize=8.5,
                     title_fontsize=8.5, loc="lower left")
    gain_axes.set_title("Regulated-cascode loop, ladder code 0, IOUT at 0.8 V", fontsize=10)
    add_caption(figure, record.caption())
    figure.get_layout_engine().set(h_pad=0.1)

    save(figure, args.name, "scripts/plots/stability.py", f"build/runs/{args.name} and doc/runs/{args.name}.rst")


if __name__ == "__main__":
    main()
