"""Placement model cases with known answers"""

import math
import pathlib

import numpy as np
import pytest

from emeladder import linearity, model

ROOT = pathlib.Path(__file__).resolve().parent.parent
TABLE = ROOT / "layout" / "placement.csv"


@pytest.fixture(scope="module")
def placement():
    return model.read_placement(TABLE)


def ideal_ladder():
    """R = 8 kOhm and switches of no resistance, as in the review's hand figures."""
    return model.Parameters(ladder_resistance=8e3)


def synthetic_placement(shift):
    """A square 16 x 16 grid in common centroid with branch 1 displaced by shift (um).

    Every resistor pair sits at the same two corners of a square, which keeps the
    extent square whatever the shift.
    """
    grid = np.array([(x, y) for y in range(16) for x in range(16)], dtype=float) * 10.0
    branches = np.array([1 + (index % 8) for index in range(256)])
    branches = np.where(np.arange(256) // 16 % 2 == 1, 8 - (branches - 1), branches)
    xy = grid.copy()
    xy[branches == 1] += shift
    resistor_branch = np.repeat(np.arange(1, 9), 2)
    resistor_xy = np.array([[-50.0, -50.0], [200.0, 200.0]] * 8)
    return model.Placement(unit_branch=branches, unit_xy=xy, resistor_branch=resistor_branch,
                           resistor_xy=resistor_xy, resistor_names=[f"R{index}" for index in range(16)])


# op-amp offset through G(code)

def test_offset_alone_gives_the_review_figures(placement):
    print("model: 1 mV of op-amp offset alone")
    draw = model.ideal_draw(placement)
    draw.offset = 1e-3
    dnl, inl = linearity.dnl_inl(enumerate(model.currents(placement, ideal_ladder(), draw)))
    assert inl[43] == pytest.approx(1.09, abs=0.01)
    assert dnl[127] == pytest.approx(-0.42, abs=0.01)
    assert np.argmax(np.abs(inl)) == 43


def test_ideal_array_has_no_inl(placement):
    draw = model.ideal_draw(placement)
    output = model.currents(placement, ideal_ladder(), draw)
    assert model.worst_inl(output) < 1e-9
    assert output[1023] == pytest.approx(102.3e-6, rel=1e-9)


def test_ladder_with_switches_stays_binary(placement):
    parameters = model.Parameters(leg_switch=40.8, dump_switch=40.8, arm_switch=20.4, termination_switch=40.8)
    output = model.currents(placement, parameters, model.ideal_draw(placement))
    assert model.worst_inl(output) < 1e-6


# gradients

def test_drawn_table_cancels_a_gradient(placement):
    worst, _ = model.gradient_inl(placement, model.Parameters())
    assert worst < 0.01


def test_offset_at_22_5_degrees_gives_the_analytic_worst():
    angle = math.radians(22.5)
    placement = synthetic_placement(np.array([math.cos(angle), math.sin(angle)]) * 20.0)
    parameters = model.Parameters()
    worst, _ = model.gradient_inl(placement, parameters)

    # the gradient along the offset itself, of the same slope on the square grid
    draw = model.ideal_draw(placement)
    relative = (placement.unit_xy - placement.centre()) / placement.extent()
    draw.unit_error = 0.01 * (relative[:, 0] * math.cos(angle) + relative[:, 1] * math.sin(angle))
    analytic = model.worst_inl(model.currents(placement, parameters, draw))
    assert worst == pytest.approx(analytic, rel=1e-4)

    # four sampled angles read low by cos 22.5 degrees
    sampled = 0.0
    for degrees in (0, 45, 90, 135):
        turn = math.radians(degrees)
        draw.unit_error = 0.01 * (relative[:, 0] * math.cos(turn) + relative[:, 1] * math.sin(turn))
        sampled = max(sampled, model.worst_inl(model.currents(placement, parameters, draw)))
    assert sampled == pytest.approx(worst * math.cos(angle), rel=1e-3)


# paired agreement

def test_model_fed_its_own_draws_reproduces_them(placement):
    generator = np.random.default_rng(7)
    parameters = model.Parameters(unit_sigma=0.014, branch_resistor_sigma=0.0008, ladder_resistor_sigma=0.0011,
                                  offset_sigma=0.15e-3)
    measured, predicted = [], []
    for _ in range(20):
        draw = model.random_draw(placement, parameters, generator)
        draw.noise = None
        measured.append(model.msb_carry_dnl(model.currents(placement, parameters, draw)))
        predicted.append(model.msb_carry_dnl(model.currents(placement, parameters, draw)))
    assert model.paired_error(predicted, measured) == pytest.approx(0.0, abs=1e-12)

    # a bias planted on one carry of one copy is reported whole
    measured[5] = measured[5].copy()
    measured[5][3] += 0.2
    assert model.paired_error(predicted, measured) == pytest.approx(0.2, abs=1e-9)


def test_pairs_must_match():
    with pytest.raises(ValueError):
        model.paired_error(np.zeros((20, 7)), np.zeros((19, 7)))


def test_yield_rises_with_unit_mismatch(placement):
    parameters = model.Parameters(unit_sigma=0.014, branch_resistor_sigma=0.0008, ladder_resistor_sigma=0.0011,
                                  offset_sigma=0.15e-3)
    low, _ = model.inl_percentile(placement, parameters, draws=100, seed=3)
    parameters.unit_sigma = 0.06
    high, _ = model.inl_percentile(placement, parameters, draws=100, seed=3)
    assert 0.2 < low < 1.0
    assert high > 2 * low


# placement table

def table_lines():
    return TABLE.read_text().splitlines()


def write_table(folder, lines):
    path = folder / "placement.csv"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_drawn_table_reads(placement):
    assert len(placement.unit_branch) == 256
    assert len(placement.resistor_branch) == 16


def test_missing_row_fails(tmp_path):
    lines = [line for line in table_lines() if not line.startswith("R5B,")]
    with pytest.raises(model.PlacementError, match="branch 5 has 1 resistors"):
        model.read_placement(write_table(tmp_path, lines))


def test_repeated_row_fails(tmp_path):
    lines = table_lines()
    lines.append(next(line for line in lines if line.startswith("R3A,")))
    with pytest.raises(model.PlacementError, match="R3A is placed twice"):
        model.read_placement(write_table(tmp_path, lines))


def test_garbled_row_fails(tmp_path):
    lines = [line.replace(",101.500,", ",10l.500,") if line.startswith("R2A,") else line for line in table_lines()]
    with pytest.raises(model.PlacementError, match="not a number"):
        model.read_placement(write_table(tmp_path, lines))


def test_truncated_row_fails(tmp_path):
    lines = [line.rsplit(",", 1)[0] if line.startswith("R7B,") else line for line in table_lines()]
    with pytest.raises(model.PlacementError, match="5 fields"):
        model.read_placement(write_table(tmp_path, lines))


def test_wrong_header_fails(tmp_path):
    lines = table_lines()
    lines[0] = "name,kind,branch,x,y"
    with pytest.raises(model.PlacementError, match="header"):
        model.read_placement(write_table(tmp_path, lines))
