"""Placement model cases with known answers"""

import math
import os
import pathlib
import subprocess
import sys

import numpy as np
import pytest

from emeladder import characterise, copies, linearity, model

ROOT = pathlib.Path(__file__).resolve().parent.parent
TABLE = ROOT / "layout" / "placement.csv"
CASES = ROOT / "tests" / "cases"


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

SPREADS = model.Parameters(unit_sigma=0.014, branch_resistor_sigma=0.0008, ladder_resistor_sigma=0.0011,
                           offset_sigma=0.15e-3)
# unit drive error of the synthetic copies, per volt of delvto and per unit of factuo
UNIT_SLOPE, UNIT_MOBILITY = -8.0, 1.0
OPAMP = [("XM1", "sg13_hv_pmos", {"delvto": 0.0, "factuo": 1.0, "l": 5e-6, "w": 480e-6}),
         ("XM2", "sg13_hv_pmos", {"delvto": 0.0, "factuo": 1.0, "l": 5e-6, "w": 480e-6})]
OFFSETS = model.OffsetModel(
    nominal=20e-6,
    centre={(name, parameter): centre[parameter] for name, _, centre in OPAMP for parameter in centre},
    slope={("XM1", "delvto"): -1.0, ("XM2", "delvto"): 1.0, ("XM1", "factuo"): 0.05, ("XM2", "factuo"): -0.05,
           ("XM1", "l"): -1.1e4, ("XM2", "l"): 1.1e4, ("XM1", "w"): 110.0, ("XM2", "w"): -110.0})


def synthetic_setup(placement):
    units = [(f"X{index}", branch, {}) for index, branch in enumerate(placement.unit_branch)]
    resistors = [(name, branch, {}) for name, branch in zip(placement.resistor_names, placement.resistor_branch)]
    return copies.Setup(folder=pathlib.Path("."), header="", netlist="", sample=1, units=units, resistors=resistors,
                        opamp=OPAMP, parameters=model.Parameters(**vars(SPREADS)), slope=UNIT_SLOPE,
                        mobility=UNIT_MOBILITY, offsets=OFFSETS)


def zero_mean(values):
    return values - values.mean()


def synthetic_copy(setup, generator):
    """What one copy of the core prints of its drawn values, and the draw that it stands for."""
    count = len(setup.units)
    delvto = generator.normal(0, 2e-3, count)
    factuo = 1 + generator.normal(0, 2e-3, count)
    resistor_error = zero_mean(generator.normal(0, SPREADS.branch_resistor_sigma, len(setup.resistors)))
    ladder_error = zero_mean(generator.normal(0, SPREADS.ladder_resistor_sigma, len(model.LADDER_RESISTORS)))
    values = {}
    for index, (name, _, _) in enumerate(setup.units):
        values[copies.unit_probe(name, "delvto")] = delvto[index]
        values[copies.unit_probe(name, "factuo")] = factuo[index]
    for index, (name, _, _) in enumerate(setup.resistors):
        values[copies.resistor_probe(name)] = 30e3 * (1 + resistor_error[index])
    for index, name in enumerate(model.LADDER_RESISTORS):
        values[copies.ladder_probe(name)] = SPREADS.ladder_resistance * (1 + ladder_error[index])

    # op-amp values as the copy's show lines print them
    drawn = {}
    for index, (name, _, centre) in enumerate(setup.opamp):
        drawn[name, "delvto"] = generator.normal(0, 0.1e-3)
        drawn[name, "factuo"] = 1 + generator.normal(0, 1e-4)
        drawn[name, "l"] = centre["l"] + generator.normal(0, 3e-9)
        drawn[name, "w"] = centre["w"] + generator.normal(0, 3e-9)
        for parameter in characterise.OPAMP_PARAMETERS:
            values[f"amp.{index}.{parameter}"] = drawn[name, parameter]

    draw = model.Draw(unit_error=UNIT_SLOPE * delvto + UNIT_MOBILITY * (factuo - 1), resistor_error=resistor_error,
                      ladder_error=ladder_error, offset=OFFSETS.offset(drawn))
    return values, draw


@pytest.fixture(scope="module")
def copy_set(placement):
    """Twenty synthetic copies, each with its carry DNL as the model gives it for its own draw."""
    print("model: twenty synthetic copies with known draws")
    setup = synthetic_setup(placement)
    generator = np.random.default_rng(7)
    printed, measured, offsets = [], [], []
    for _ in range(20):
        values, draw = synthetic_copy(setup, generator)
        printed.append(values)
        measured.append(model.msb_carry_dnl(model.currents(placement, setup.parameters, draw)))
        offsets.append(draw.offset)
    return setup, printed, np.array(measured), np.array(offsets)


def fed_carries(setup, printed, offsets=None):
    if offsets is None:
        offsets = [None] * len(printed)
    return np.array([model.msb_carry_dnl(copies.fed_currents(setup, values, offset))
                     for values, offset in zip(printed, offsets)])


def test_model_fed_a_copys_values_reproduces_its_draw(copy_set):
    setup, printed, measured, offsets = copy_set
    predicted = fed_carries(setup, printed)
    assert np.abs(measured).max() > 0.05
    assert model.paired_error(predicted, measured) < 1e-9

    # a bias planted on one carry of one copy is reported whole
    measured = measured.copy()
    measured[5][3] += 0.2
    assert model.paired_error(predicted, measured) == pytest.approx(0.2, abs=1e-9)


def test_offset_comes_from_the_copys_opamp_values(copy_set):
    setup, printed, _, offsets = copy_set
    predicted = [copies.predicted_offset(setup, values) for values in printed]
    assert predicted == pytest.approx(list(offsets), abs=1e-12)
    assert np.std(offsets) > 50e-6

    # NODE less DUMPBUS printed by the copy feeds nothing
    values = dict(printed[0]) | {f"offset_{code}": 5e-3 for code in (0, 1023)}
    assert copies.predicted_offset(setup, values) == pytest.approx(offsets[0], abs=1e-12)


def test_wrong_offset_source_moves_the_agreement(copy_set):
    """Every MSB carry moves by 0.42 LSB for each mV of offset, so a wrong source shows in full."""
    setup, printed, measured, offsets = copy_set
    print(f"model: copy offsets {np.round(offsets * 1e6, 1)} uV")

    # the model fed zero offset
    zero = model.paired_error(fed_carries(setup, printed, [0.0] * len(printed)), measured)
    assert zero == pytest.approx(0.42e3 * np.abs(offsets).max(), rel=0.03)

    # the model fed the next copy's offset
    shifted = np.roll(offsets, 1)
    swapped = model.paired_error(fed_carries(setup, printed, shifted), measured)
    assert swapped == pytest.approx(0.42e3 * np.abs(offsets - shifted).max(), rel=0.03)
    assert min(zero, swapped) > 0.05


def test_opamp_devices_are_read_with_their_drawn_sizes():
    devices = characterise.opamp_devices(CASES / "opamp_netlist.spice")
    assert [name for name, _, _ in devices] == ["XMT[1]", "XMT[0]", "XM1", "XM2", "XML1", "XML2", "XMN2"]
    assert devices[2][1] == "sg13_hv_pmos" and devices[5][1] == "sg13_hv_nmos"
    assert devices[2][2] == {"delvto": 0.0, "factuo": 1.0, "l": pytest.approx(5e-6), "w": pytest.approx(480e-6)}
    assert devices[5][2]["w"] == pytest.approx(16e-6)


def test_spice_numbers():
    assert characterise.spice_number("480u") == pytest.approx(480e-6)
    assert characterise.spice_number("1e-6") == pytest.approx(1e-6)
    assert characterise.spice_number("2.5Meg") == pytest.approx(2.5e6)
    with pytest.raises(characterise.SimulationError):
        characterise.spice_number("5um")


# seeds

def test_missing_seed_fails():
    for settings in ({}, {"SIGNOFF_SEED": ""}, {"SIGNOFF_SEED": "one"}):
        with pytest.raises(characterise.SimulationError, match="SIGNOFF_SEED"):
            characterise.seed(settings)
    assert characterise.seed({"SIGNOFF_SEED": "2"}) == 2


@pytest.mark.parametrize("bench", ["model", "agreement"])
def test_bench_without_seed_stops(bench, tmp_path):
    print(f"model: {bench} bench without SIGNOFF_SEED")
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    environment |= {"SIGNOFF_HEADER": str(tmp_path / "header.spice"), "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"),
                    "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "3.3"}
    result = subprocess.run([sys.executable, str(ROOT / "benches" / f"{bench}.py")], cwd=ROOT, env=environment,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "SIGNOFF_SEED is unset" in result.stderr
    assert not list(tmp_path.glob("*.sp"))


def test_pairs_must_match():
    with pytest.raises(ValueError):
        model.paired_error(np.zeros((20, 7)), np.zeros((19, 7)))


def test_yield_rises_with_unit_mismatch(placement):
    parameters = model.Parameters(**vars(SPREADS))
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
