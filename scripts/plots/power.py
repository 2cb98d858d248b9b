#!/usr/bin/env python3
"""EN, VDDD and IOUT through the power bench's sequence, from a recorded run of power_en."""

import argparse
import re

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from run_data import WIDTH_INCHES, Record, add_caption, fail, read_table, save

LOAD_OHMS = 1e3
EN_FALL = 14e-6
EN_RISE = 30e-6
STANDBY_LEAKAGE = 10e-9
# the bench's own windows: leakage at the pin's low end, then at its high end
LEAK_WINDOWS = [("leak_low_na", 19e-6, 22e-6), ("leak_high_na", 25e-6, 28e-6)]


def window_mean(time, value, start, end):
    """Time-weighted mean over [start, end], as ngspice's meas avg takes it."""
    inside = (time > start) & (time < end)
    grid = np.concatenate(([start], time[inside], [end]))
    samples = np.interp(grid, time, value)
    return np.sum(np.diff(grid) * (samples[1:] + samples[:-1]) / 2) / (end - start)


def printed_figures(log):
    """The name = value lines that the bench echoed."""
    if not log.is_file():
        fail(f"no log {log}")
    found = dict(re.findall(r"^(\w+) = (\S+)\s*$", log.read_text(), re.MULTILINE))
    needed = ["fs_ua", "wake_en_us"] + [name for name, _, _ in LEAK_WINDOWS]
    missing = [name for name in needed if name not in found]
    if missing:
        fail(f"{log} has no line for {', '.join(missing)}")
    try:
        return {name: float(found[name]) for name in needed}
    except ValueError as error:
        fail(f"can't read a figure in {log}: {error}")


def main():
    parser = argparse.ArgumentParser(description="Plot EN, VDDD and IOUT through power_en's sequence.")
    parser.add_argument("name", help="run name, as in doc/runs/NAME.rst and build/runs/NAME")
    args = parser.parse_args()

    # read the record and the transient
    record = Record(args.name, "power_en")
    if len(record.corners) != 1:
        fail(f"expected one corner in {args.name}, found {record.corners}")
    corner = record.corners[0]
    path = record.folder(corner) / "power_en_wave.txt"
    print(f"reading {path}")
    data = read_table(path, ["time", "v(EN)", "v(VDDD)", "v(IOUT)", "v(load_drive)"])
    time = data["time"]
    if np.any(np.diff(time) <= 0) or time[-1] < 41e-6:
        fail(f"{path} does not hold a rising time axis that reaches 41 us")
    sink = (data["v(load_drive)"] - data["v(IOUT)"]) / LOAD_OHMS
    printed = printed_figures(record.folder(corner) / "run.log")

    # the written waveform must give the bench's own figures
    for name, start, end in LEAK_WINDOWS:
        mine = window_mean(time, sink, start, end) * 1e9
        print(f"{name}: {mine:.3f} nA from the waveform, {printed[name]:.3f} nA printed")
        if abs(mine - printed[name]) > 0.05 + 0.01 * abs(printed[name]):
            fail(f"{name}: the written current disagrees with the bench's printed figure")
    # within 5 nA (0.05 LSB): the bench's meas and this mean sample the pin's steps differently
    full = window_mean(time, sink, 13e-6, 14e-6) * 1e6
    if abs(full - printed["fs_ua"]) > 5e-3:
        fail(f"code 1023: {full:.4f} uA from the waveform, {printed['fs_ua']:.4f} uA printed")
    wake = printed["wake_en_us"]

    figure, axes = plt.subplots(4, 1, sharex=True, figsize=(WIDTH_INCHES, 8.0), layout="constrained",
                                height_ratios=[1, 0.8, 1.2, 1.2])
    micro = time * 1e6
    supplies, pin, current, zoom = axes
    supplies.plot(micro, data["v(VDDD)"], color="tab:orange", label="VDDD")
    supplies.plot(micro, data["v(EN)"], color="tab:blue", linestyle="--", label="EN")
    supplies.set_ylabel("volts")
    supplies.legend(loc="center right", fontsize=8.5)
    pin.plot(micro, data["v(IOUT)"], color="tab:purple")
    pin.set_ylabel("IOUT pin (V)")
    current.plot(micro, sink * 1e6, color="tab:blue")
    current.set_ylabel("IOUT sink (µA)")
    current.text(EN_RISE * 1e6 + 0.3, 0.5 * full, f"back within 0.5 LSB of code 1023\n{wake:.1f} µs after EN rises",
                 fontsize=8.5, color="tab:red", va="center")
    zoom.plot(micro, sink * 1e9, color="tab:blue")
    zoom.axhspan(-STANDBY_LEAKAGE * 1e9, STANDBY_LEAKAGE * 1e9, xmin=0, xmax=1, color="tab:green", alpha=0.15,
                 linewidth=0, label="±10 nA, standby_leakage")
    zoom.set_ylim(-60, 60)
    zoom.set_ylabel("IOUT sink (nA)")
    zoom.legend(loc="upper left", fontsize=8.5)
    zoom.set_xlabel("time (µs)")
    for each in axes:
        each.axvline(EN_FALL * 1e6, color="0.5", linestyle=":", linewidth=1)
        each.axvline(EN_RISE * 1e6, color="0.5", linestyle=":", linewidth=1)
        each.axvline(EN_RISE * 1e6 + wake, color="tab:red", linestyle="--", linewidth=1)
        each.grid(True, color="0.85")
    supplies.text(EN_FALL * 1e6 + 0.3, 1.0, "EN falls", fontsize=8.5, color="0.3")
    supplies.text(EN_RISE * 1e6 + 0.3, 1.0, "EN rises", fontsize=8.5, color="0.3")
    zoom.set_xlim(0, time[-1] * 1e6)
    figure.suptitle("Supplies up, code 1023 written, EN low from 14 µs to 30 µs with the pin moved in OFF, "
                    f"{corner} ({record.conditions(corner)})", fontsize=10)
    add_caption(figure, record.caption())

    save(figure, args.name, "scripts/plots/power.py", f"build/runs/{args.name} and doc/runs/{args.name}.rst")


if __name__ == "__main__":
    main()
