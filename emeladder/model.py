"""Placement model of the emeladder array, ladder and op-amp."""

import csv
import dataclasses
import math

import numpy as np

from emeladder import linearity

BRANCHES = 8
FEED = 8
UNITS_PER_BRANCH = 32
RESISTORS_PER_BRANCH = 2
LADDER_BITS = 7
LADDER_CODES = 2 ** LADDER_BITS
CODES = 1024
COLUMNS = ["name", "kind", "branch", "x", "y", "orient"]
KINDS = {"unit", "cascode", "resistor"}


class PlacementError(ValueError):
    """A placement table that can't place the array."""


@dataclasses.dataclass
class Placement:
    """Centres in um of the working unit sinks and branch resistors."""

    unit_branch: np.ndarray
    unit_xy: np.ndarray
    resistor_branch: np.ndarray
    resistor_xy: np.ndarray
    resistor_names: list

    def extent(self):
        """Span of every working device centre along x and y."""
        points = np.vstack([self.unit_xy, self.resistor_xy])
        span = points.max(axis=0) - points.min(axis=0)
        return np.where(span > 0, span, 1.0)

    def centre(self):
        points = np.vstack([self.unit_xy, self.resistor_xy])
        return (points.max(axis=0) + points.min(axis=0)) / 2


def read_placement(path):
    """Read layout/placement.csv, refusing a missing, repeated or garbled row. Lines starting with # are comments."""
    with open(path, newline="") as handle:
        rows = [(number, row) for number, row in enumerate(csv.reader(handle), start=1)
                if not (row and row[0].startswith("#"))]
    if not rows or [word.strip() for word in rows[0][1]] != COLUMNS:
        raise PlacementError(f"{path}: the header must be {','.join(COLUMNS)}")

    names = set()
    units, resistors = [], []
    for number, row in rows[1:]:
        if not row or not "".join(row).strip():
            continue
        if len(row) != len(COLUMNS):
            raise PlacementError(f"{path} line {number}: {len(row)} fields, expected {len(COLUMNS)}")
        name, kind, branch_text, x_text, y_text, orient = (word.strip() for word in row)
        if name in names:
            raise PlacementError(f"{path} line {number}: {name} is placed twice")
        names.add(name)
        if kind not in KINDS:
            raise PlacementError(f"{path} line {number}: unknown kind {kind!r}")
        try:
            branch = int(branch_text)
            x, y = float(x_text), float(y_text)
        except ValueError as error:
            raise PlacementError(f"{path} line {number}: not a number in {row}") from error
        if not (math.isfinite(x) and math.isfinite(y)):
            raise PlacementError(f"{path} line {number}: position is not finite")
        if not 0 <= branch <= BRANCHES:
            raise PlacementError(f"{path} line {number}: branch {branch} is outside 0 to {BRANCHES}")
        if orient not in {"N", "MX", "R90"}:
            raise PlacementError(f"{path} line {number}: unknown orientation {orient!r}")
        if branch == 0:
            continue
        if kind == "unit":
            units.append((branch, x, y))
        elif kind == "resistor":
            resistors.append((branch, x, y, name))

    # every branch needs its whole unit group and its resistor pair
    for branch in range(1, BRANCHES + 1):
        count = sum(1 for unit in units if unit[0] == branch)
        if count != UNITS_PER_BRANCH:
            raise PlacementError(f"{path}: branch {branch} has {count} unit sinks, expected {UNITS_PER_BRANCH}")
        count = sum(1 for resistor in resistors if resistor[0] == branch)
        if count != RESISTORS_PER_BRANCH:
            raise PlacementError(f"{path}: branch {branch} has {count} resistors, expected {RESISTORS_PER_BRANCH}")

    units.sort()
    resistors.sort()
    return Placement(
        unit_branch=np.array([unit[0] for unit in units]),
        unit_xy=np.array([[unit[1], unit[2]] for unit in units]),
        resistor_branch=np.array([resistor[0] for resistor in resistors]),
        resistor_xy=np.array([[resistor[1], resistor[2]] for resistor in resistors]),
        resistor_names=[resistor[3] for resistor in resistors],
    )


@dataclasses.dataclass
class Parameters:
    """Operating point and mismatch of one corner, from ngspice runs of the cells."""

    branch_current: float = 12.8e-6    # a thermometer branch with nothing drawn, A
    feed_current: float = 12.8e-6      # the ladder feed with nothing drawn, A
    degeneration: float = 2.6          # (gm + gmb + gds) R of a branch, so 1 + gR divides unit errors
    unit_sigma: float = 0.0            # unit drive, relative, at fixed gate and source
    branch_resistor_sigma: float = 0.0  # one rppd of a branch pair, relative
    ladder_resistance: float = 8e3
    ladder_resistor_sigma: float = 0.0
    leg_switch: float = 0.0            # on-resistance of a leg's switch to NODE
    dump_switch: float = 0.0           # on-resistance of a leg's switch to DUMPBUS
    arm_switch: float = 0.0            # the always-on dummy in each series arm
    termination_switch: float = 0.0    # the dummy in the termination
    offset_mean: float = 0.0           # op-amp with nothing drawn, NODE less DUMPBUS, V
    offset_sigma: float = 0.0
    noise_current: float = 0.0         # output current noise, A rms, an estimate from .noise


@dataclasses.dataclass
class Draw:
    """The values of one copy: every unit, every resistor and the op-amp."""

    unit_error: np.ndarray             # relative drive error of each working unit, placement order
    resistor_error: np.ndarray         # relative error of each branch resistor, placement order
    ladder_error: np.ndarray           # relative error of the 20 ladder resistors, LADDER_RESISTORS order
    offset: float = 0.0
    noise: np.ndarray = None           # one output current sample per code, A


# ladder resistors: two in each leg, one in each series arm, two in the termination
LADDER_RESISTORS = ([f"RLA{bit}" for bit in range(LADDER_BITS)] + [f"RLB{bit}" for bit in range(LADDER_BITS)]
                    + [f"RS{bit}" for bit in range(LADDER_BITS - 1)] + ["RT0", "RT1"])


def ideal_draw(placement):
    return Draw(unit_error=np.zeros(len(placement.unit_branch)),
                resistor_error=np.zeros(len(placement.resistor_branch)),
                ladder_error=np.zeros(len(LADDER_RESISTORS)))


def branch_currents(placement, parameters, draw):
    """Each branch's current from its units through its degeneration: I (1 + (u - gR r) / (1 + gR))."""
    currents = np.empty(BRANCHES)
    loop = parameters.degeneration
    nominal = np.full(BRANCHES, parameters.branch_current)
    nominal[FEED - 1] = parameters.feed_current
    for branch in range(1, BRANCHES + 1):
        unit = draw.unit_error[placement.unit_branch == branch].mean()

        # the pair in parallel, relative to a nominal pair
        first, second = 1 + draw.resistor_error[placement.resistor_branch == branch]
        pair = first * second / (first + second) * 2 - 1

        currents[branch - 1] = nominal[branch - 1] * (1 + (unit - loop * pair) / (1 + loop))
    return currents


def ladder_currents(parameters, draw, feed):
    """Current into NODE for every ladder code, by nodal analysis of the R-2R ladder.

    DUMPBUS is the reference and NODE sits at the op-amp offset above it. Node k of
    the ladder is N0 (termination end) to N6 (TOP, where the feed sinks).
    """
    values = dict(zip(LADDER_RESISTORS, parameters.ladder_resistance * (1 + draw.ladder_error)))
    legs = np.array([values[f"RLA{bit}"] + values[f"RLB{bit}"] for bit in range(LADDER_BITS)])
    arms = np.array([1 / (values[f"RS{bit}"] + parameters.arm_switch) for bit in range(LADDER_BITS - 1)])
    termination = 1 / (values["RT0"] + values["RT1"] + parameters.termination_switch)

    # each leg's conductance follows the switch that it closes
    codes = np.arange(LADDER_CODES)
    on = (codes[:, None] >> np.arange(LADDER_BITS)[None, :]) & 1
    switch = np.where(on == 1, parameters.leg_switch, parameters.dump_switch)
    leg = 1 / (legs[None, :] + switch)

    # conductance matrix of nodes N0 to N6 for every code
    matrix = np.zeros((LADDER_CODES, LADDER_BITS, LADDER_BITS))
    index = np.arange(LADDER_BITS)
    matrix[:, index, index] = leg
    matrix[:, 0, 0] += termination
    for bit, arm in enumerate(arms):
        matrix[:, bit, bit] += arm
        matrix[:, bit + 1, bit + 1] += arm
        matrix[:, bit, bit + 1] -= arm
        matrix[:, bit + 1, bit] -= arm

    sources = on * leg * draw.offset
    sources[:, -1] -= feed
    voltages = np.linalg.solve(matrix, sources[:, :, None])[:, :, 0]
    return (on * leg * (draw.offset - voltages)).sum(axis=1)


def currents(placement, parameters, draw):
    """The 1024 output currents of one draw."""
    branches = branch_currents(placement, parameters, draw)
    ladder = ladder_currents(parameters, draw, branches[FEED - 1])
    thermometer = np.concatenate([[0.0], np.cumsum(branches[:FEED - 1])])
    codes = np.arange(CODES)
    output = thermometer[codes // LADDER_CODES] + ladder[codes % LADDER_CODES]
    if draw.noise is not None:
        output = output + draw.noise
    return output


def random_draw(placement, parameters, generator):
    """One mismatch draw of every unit, resistor, the op-amp and the output noise."""
    return Draw(
        unit_error=generator.normal(0, parameters.unit_sigma, len(placement.unit_branch)),
        resistor_error=generator.normal(0, parameters.branch_resistor_sigma, len(placement.resistor_branch)),
        ladder_error=generator.normal(0, parameters.ladder_resistor_sigma, len(LADDER_RESISTORS)),
        offset=generator.normal(parameters.offset_mean, parameters.offset_sigma),
        noise=generator.normal(0, parameters.noise_current, CODES),
    )


@dataclasses.dataclass
class OffsetModel:
    """Op-amp offset, NODE less DUMPBUS, linear in the drawn values of the op-amp's devices.

    Each key is a (device, parameter) pair, such as ("XM1", "delvto").
    """

    nominal: float                     # offset with nothing drawn, V
    centre: dict                       # value of each key with nothing drawn
    slope: dict                        # V for each unit of the key's value

    def offset(self, drawn):
        missing = sorted(set(self.slope) - set(drawn))
        if missing:
            raise KeyError(f"no drawn value of {missing[0][0]} {missing[0][1]}")
        return self.nominal + sum(slope * (drawn[key] - self.centre[key]) for key, slope in self.slope.items())


MSB_CARRIES = [LADDER_CODES * segment for segment in range(1, BRANCHES)]


def msb_carry_dnl(points):
    """DNL at the seven MSB carries, from every code or from a dict of measured codes."""
    if not isinstance(points, dict):
        points = dict(enumerate(points))
    values, _ = linearity.carry_dnl(points, MSB_CARRIES)
    return np.array([values[carry] for carry in MSB_CARRIES])


def paired_error(predicted, measured):
    """Worst difference between model and transistors over copies and carries, each copy with its own."""
    predicted, measured = np.asarray(predicted, dtype=float), np.asarray(measured, dtype=float)
    if predicted.shape != measured.shape or predicted.size == 0:
        raise ValueError(f"can't pair {predicted.shape} with {measured.shape}")
    return float(np.max(np.abs(predicted - measured)))


def worst_inl(output):
    _, inl = linearity.dnl_inl(enumerate(output))
    return float(np.max(np.abs(inl)))


def inl_percentile(placement, parameters, draws=500, seed=1, percentile=99):
    """Percentile of the worst |INL| over independent draws, with every worst value."""
    generator = np.random.default_rng(seed)
    worst = np.array([worst_inl(currents(placement, parameters, random_draw(placement, parameters, generator)))
                      for _ in range(draws)])
    return float(np.percentile(worst, percentile)), worst


def gradient_draw(placement, kind, axis, slope=0.01):
    """A linear gradient of one kind of device along one axis, slope across the array."""
    draw = ideal_draw(placement)
    position = {"unit": placement.unit_xy, "resistor": placement.resistor_xy}[kind][:, axis]
    error = slope * (position - placement.centre()[axis]) / placement.extent()[axis]
    if kind == "unit":
        draw.unit_error = error
    else:
        draw.resistor_error = error
    return draw


def gradient_inl(placement, parameters, slope=0.01):
    """Worst |INL| under a gradient of the given slope in any direction.

    INL is linear in the gradient, so each kind of device adds J g to the INL of the
    array without a gradient, and its worst direction gives sqrt(Jx^2 + Jy^2) at each
    code. The unit sinks and the resistors may drift in different directions, so
    their worst cases add to the INL without a gradient.
    """
    def inl(draw):
        return linearity.dnl_inl(enumerate(currents(placement, parameters, draw)))[1]

    base = inl(ideal_draw(placement))
    total = np.abs(base)
    for kind in ("unit", "resistor"):
        along = [inl(gradient_draw(placement, kind, axis, slope)) - base for axis in (0, 1)]
        total = total + np.hypot(along[0], along[1])
    return float(total.max()), total
