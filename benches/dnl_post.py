#!/usr/bin/env python3
"""Carry DNL and zero-code current from the sweeps that the dnl deck wrote."""

import dataclasses
import os
import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

import fallbacks  # noqa: E402
from emeladder import linearity  # noqa: E402

MSB_CARRIES = [128, 256, 384, 512, 640, 768, 896]
# the ladder carries at thermometer codes 0 and 7, in corner runs and mismatch samples alike
LADDER_CARRIES = {"corner run": [32, 64, 928, 960], "mismatch sample": [32, 64, 928, 960]}
PIN_ENDS = {0: "low", 1: "high"}
PLAN = re.compile(r"^dnl: (corner run|mismatch sample), code 0 at pin ends ([0-9 ]+), "
                  r"carries at pin ends ([0-9 ]+), ladder carries ([0-9 ]+)$")


class PlanError(ValueError):
    """A run log that does not say which pin ends and carries the deck measured."""


@dataclasses.dataclass
class Plan:
    kind: str
    zero_ends: list
    carry_ends: list
    ladder_carries: list


@dataclasses.dataclass
class PinEnd:
    """Carries and end points measured at one pin end."""

    name: str
    carries: dict
    worst: int
    msb_mean: float
    lsb: float
    full_scale: float


@dataclasses.dataclass
class Result:
    plan: Plan
    ends: list
    zero_currents: dict
    counted: fallbacks.Count
    carry_dnl: float
    zero_current: float


def pin_ends(text):
    sides = [int(side) for side in text.split()]
    if not sides or any(side not in PIN_ENDS for side in sides) or len(set(sides)) != len(sides):
        raise PlanError(f"pin ends {sides} are not distinct ends 0 and 1")
    return sorted(sides)


def read_plan(log):
    """The run kind, pin ends and ladder carries that the deck announced, checked against its kind."""
    plans = [PLAN.match(line.strip()) for line in log.splitlines()]
    plans = [plan for plan in plans if plan]
    if len(plans) != 1:
        raise PlanError(f"expected one line that names the run kind, found {len(plans)}")
    kind, zero_ends, carry_ends, carries = plans[0].groups()
    plan = Plan(kind, pin_ends(zero_ends), pin_ends(carry_ends), [int(carry) for carry in carries.split()])
    if plan.zero_ends != [0, 1]:
        raise PlanError(f"code 0 is read at both pin ends, not at {plan.zero_ends}")
    if kind == "corner run" and plan.carry_ends != [0, 1]:
        raise PlanError(f"a corner run measures its carries at both pin ends, not at {plan.carry_ends}")
    if plan.ladder_carries != LADDER_CARRIES[kind]:
        raise PlanError(f"a {kind} measures the ladder carries {LADDER_CARRIES[kind]}, not {plan.ladder_carries}")
    return plan


def read_sweep(folder, side):
    """One pin end's currents from its sweep, which holds each current less code x 100 nA."""
    path = pathlib.Path(folder) / f"sweep_{side}.txt"
    if not path.exists():
        raise linearity.SweepError(f"{path} is missing")
    residuals = linearity.parse_sweep(path.read_text())
    return {code: code * 100e-9 + residual for code, residual in residuals.items()}


def pin_end(points, side, carries):
    values, worst = linearity.carry_dnl(points, carries)
    mean = sum(values[carry] for carry in MSB_CARRIES) / len(MSB_CARRIES)
    return PinEnd(PIN_ENDS[side], values, worst, mean, linearity.lsb(points), points[1023])


def evaluate(folder):
    """Every figure of one run folder, the worst of its measured pin ends."""
    counted = fallbacks.read(folder, "dnl")
    plan = read_plan((pathlib.Path(folder) / "run.log").read_text(errors="replace"))
    sweeps = {side: read_sweep(folder, side) for side in sorted(set(plan.zero_ends + plan.carry_ends))}
    zero_currents = {}
    for side in plan.zero_ends:
        if 0 not in sweeps[side]:
            raise linearity.SweepError(f"code 0 is missing at the {PIN_ENDS[side]} pin end")
        zero_currents[PIN_ENDS[side]] = abs(sweeps[side][0])
    ends = [pin_end(sweeps[side], side, MSB_CARRIES + plan.ladder_carries) for side in plan.carry_ends]
    worst = max(ends, key=lambda end: abs(end.carries[end.worst]))
    return Result(plan, ends, zero_currents, counted, abs(worst.carries[worst.worst]), max(zero_currents.values()))


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        result = evaluate(folder)
    except (fallbacks.LogError, PlanError, linearity.SweepError) as error:
        sys.exit(f"dnl_post: {error}")

    # each pin end, then the worst of them
    print(f"dnl_post: {result.plan.kind}, carries at the "
          + " and ".join(end.name for end in result.ends) + " pin end")
    for end in result.ends:
        for carry in sorted(end.carries):
            print(f"dnl_post: pin {end.name}, carry {carry}: {end.carries[carry]:+.4f} LSB")
        print(f"msb_carry_mean_{end.name}_lsb = {end.msb_mean:+.4f}")
        print(f"carry_dnl_{end.name}_lsb = {abs(end.carries[end.worst]):.4f}")
        print(f"lsb_{end.name}_na = {end.lsb * 1e9:.4f}")
        print(f"fs_current_{end.name}_ua = {end.full_scale * 1e6:.4f}")
    for name, current in result.zero_currents.items():
        print(f"zero_current_{name}_na = {current * 1e9:.3f}")
    fallbacks.report(result.counted, "dnl")
    print(f"carry_dnl_lsb = {result.carry_dnl:.4f}")
    print(f"zero_current_na = {result.zero_current * 1e9:.3f}")
    if result.counted.fallbacks:
        sys.exit(f"dnl_post: {result.counted.fallbacks} measured points needed a fallback")


if __name__ == "__main__":
    main()
