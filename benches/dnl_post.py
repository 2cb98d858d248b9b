#!/usr/bin/env python3
"""Carry DNL and zero-code current from the sweeps that the dnl deck wrote."""

import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from emeladder import linearity  # noqa: E402

MSB_CARRIES = [128, 256, 384, 512, 640, 768, 896]
LADDER_CARRIES = [32, 64, 928, 960]

# ngspice notes that mark an operating point found by a fallback
FALLBACK_NOTES = ("Starting dynamic gmin stepping", "Starting true gmin stepping",
                  "Starting source stepping", "Transient op started")
POINT_MARK = "dnl: point "


def count_fallbacks(log):
    """Count the points after the start point whose operating point needed a fallback."""
    segments = log.split(POINT_MARK)
    if len(segments) < 2:
        sys.exit("dnl_post: the run log has no measured point")
    return sum(any(note in segment for note in FALLBACK_NOTES) for segment in segments[1:])


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    log_path = folder / "run.log"
    if not log_path.exists():
        sys.exit(f"dnl_post: {log_path} is missing")
    fallbacks = count_fallbacks(log_path.read_text(errors="replace"))

    worst_dnl = None
    zero_current = 0.0
    msb_mean = []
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

        mean = sum(values[carry] for carry in MSB_CARRIES) / len(MSB_CARRIES)
        msb_mean.append(mean)
        print(f"msb_carry_mean_{name}_lsb = {mean:+.4f}")
        print(f"lsb_{name}_na = {linearity.lsb(points) * 1e9:.4f}")
        print(f"fs_current_{name}_ua = {points[1023] * 1e6:.4f}")

    # report the worst of both pin voltages
    print(f"fallbacks = {fallbacks}")
    print(f"carry_dnl_lsb = {abs(worst_dnl):.4f}")
    print(f"zero_current_na = {zero_current * 1e9:.3f}")


if __name__ == "__main__":
    main()
