"""End-point DNL and INL of a current DAC."""

import math

import numpy as np

FULL_SCALE = 1023


class SweepError(ValueError):
    """A sweep that can't give a linearity figure."""


def parse_sweep(text):
    """Read 'code current' lines into a dict, refusing anything garbled."""
    points = {}
    for number, line in enumerate(text.splitlines(), start=1):
        words = line.split()
        if not words or words[0].startswith(("#", "*")):
            continue
        if len(words) != 2:
            raise SweepError(f"line {number}: expected 'code current', got {line!r}")
        try:
            code_value = float(words[0])
            current = float(words[1])
        except ValueError as error:
            raise SweepError(f"line {number}: not a number in {line!r}") from error
        if not code_value.is_integer():
            raise SweepError(f"line {number}: code {words[0]} is not a whole number")
        add_point(points, int(code_value), current)
    if not points:
        raise SweepError("empty sweep")
    return points


def add_point(points, code, current):
    """Add one measured code, refusing repeats and values that are not finite."""
    if not math.isfinite(current):
        raise SweepError(f"code {code}: current {current} is not finite")
    if not 0 <= code <= FULL_SCALE:
        raise SweepError(f"code {code} is outside 0 to {FULL_SCALE}")
    if code in points:
        raise SweepError(f"code {code} appears twice")
    points[code] = current


def as_points(sweep):
    """Take a dict or (code, current) pairs in any step order."""
    if isinstance(sweep, dict):
        items = sweep.items()
    else:
        items = sweep
    points = {}
    for code, current in items:
        add_point(points, int(code), float(current))
    return points


def lsb(points):
    """End-point LSB, (I(1023) - I(0)) / 1023."""
    for code in (0, FULL_SCALE):
        if code not in points:
            raise SweepError(f"code {code} is missing, so there is no end-point LSB")
    step = (points[FULL_SCALE] - points[0]) / FULL_SCALE
    if step == 0:
        raise SweepError("full scale equals zero scale")
    return step


def dnl_inl(sweep):
    """DNL and INL in LSB over a whole sweep of codes 0 to 1023."""
    points = as_points(sweep)
    missing = sorted(set(range(FULL_SCALE + 1)) - set(points))
    if missing:
        raise SweepError(f"{len(missing)} codes missing, first {missing[0]}")
    currents = np.array([points[code] for code in range(FULL_SCALE + 1)])
    step = lsb(points)
    dnl = np.diff(currents) / step - 1.0
    inl = (currents - currents[0]) / step - np.arange(FULL_SCALE + 1)
    return dnl, inl


def carry_dnl(sweep, carries):
    """DNL at each carry c (c - 1 to c), and the carry with the largest |DNL|."""
    points = as_points(sweep)
    step = lsb(points)
    values = {}
    for carry in carries:
        for code in (carry - 1, carry):
            if code not in points:
                raise SweepError(f"code {code} of carry {carry} is missing")
        values[carry] = (points[carry] - points[carry - 1]) / step - 1.0
    if not values:
        raise SweepError("no carries named")
    worst = max(values, key=lambda carry: abs(values[carry]))
    return values, worst
