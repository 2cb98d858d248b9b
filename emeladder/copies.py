"""Copies of the analog core drawn by ngspice, and the model fed with what each drew."""

import dataclasses
import pathlib
import re

import numpy as np

from emeladder import characterise, model


def copy_header(header, folder, copy, seed):
    """The corner's header with a seed of the copy's own, so that each copy draws anew."""
    text = pathlib.Path(header).read_text()
    text, count = re.subn(r"^\.option seed=\d+\s*$", f".option seed={seed}", text, flags=re.MULTILINE)
    if count != 1:
        raise characterise.SimulationError(f"{header}: expected one seed line, found {count}")
    path = pathlib.Path(folder) / f"header_copy{copy}.spice"
    path.write_text(text)
    return path


def unit_probe(name, parameter):
    return f"@n.xdut.xloop.xarray.{name.lower()}.nsg13_hv_nmos[{parameter}]"


def resistor_probe(name):
    return f"@n.xdut.xloop.xarray.{name.lower()}.nr1[r_dc]"


def ladder_probe(name):
    return f"@n.xdut.xloop.xladder.x{name.lower()}.nr1[r_dc]"


def point_lines(code):
    """Output current, NODE less DUMPBUS and latch errors of the point just solved."""
    return ["let current = (v(load_drive) - v(IOUT)) / 1k",
            f"echo value current_{code} $&current",
            "let offset = v(xdut.xloop.node) - v(xdut.xloop.dumpbus)",
            f"echo value offset_{code} $&offset"] + characterise.latch_check_lines(f"wrong_{code}")


def copy_deck(header, netlist, units, resistors, opamp, codes):
    """One copy of the core at some codes, then every drawn value of its array, ladder and op-amp.

    The copy's start point begins from the typical start point in the nodesets, and
    every later point from the copy's own start point.
    """
    lines = ["emeladder model: one copy of the analog core, code by code"]
    lines += characterise.core_lines(header, netlist)
    lines += ["Xload IOUT load_drive 0 pin_load", ".option method=gear reltol=1e-4", ".control", "op"]

    # the start point is code 0 with the pin at 0.8 V, so it is read as that code's point
    if 0 in codes:
        lines += point_lines(0)
    lines += [".endc", f".include {characterise.ROOT}/build/bench/core_nodesets_low.spice", ".control"]
    for code in codes:
        if code == 0:
            continue
        lines += characterise.set_code_lines(code)
        lines += [f"alterparam drive={0.8 + code * 100e-9 * 1e3:.6f}", "reset", "op"]
        lines += point_lines(code)

        # drop the point's plot, because a thousand kept plots slow every later point
        lines += ["destroy all"]

    # drawn values of this copy, forty to a print line, which reads them far faster than one by one
    probes = [probe for name, _, _ in units for probe in (unit_probe(name, "delvto"), unit_probe(name, "factuo"))]
    probes += [resistor_probe(name) for name, _, _ in resistors]
    probes += [ladder_probe(name) for name in model.LADDER_RESISTORS]
    lines += ["print " + " ".join(probes[first:first + 40]) for first in range(0, len(probes), 40)]
    lines += characterise.drawn_lines("xdut.xloop.xamp", opamp, "amp")
    lines += ["echo value done 1", ".endc", ".end", ""]
    return "\n".join(lines)


@dataclasses.dataclass
class Setup:
    """A command bench's run folder, netlists, devices and model sensitivities."""

    folder: pathlib.Path
    header: str
    netlist: str
    sample: int
    units: list
    resistors: list
    opamp: list
    parameters: model.Parameters
    slope: float
    mobility: float
    offsets: model.OffsetModel


def prepare():
    """Read what signoff gives the bench and run the cells and the op-amp for the model's sensitivities."""
    settings = characterise.environment()
    sample = characterise.seed(settings)
    folder = pathlib.Path(settings["SIGNOFF_DIR"])
    header, netlist = settings["SIGNOFF_HEADER"], settings["SIGNOFF_NETLIST"]
    units, resistors = characterise.array_devices(netlist)
    opamp = characterise.opamp_devices(netlist)
    parameters, values, offsets = characterise.characterise(folder, header, netlist, with_noise=False, offsets="model")
    _, slope, mobility = characterise.unit_fit(values)
    print(f"copies: unit drive error = {slope:.4g} /V x delvto + {mobility:.4g} x (factuo - 1)", flush=True)
    return Setup(folder, header, netlist, sample, units, resistors, opamp, parameters, slope, mobility, offsets)


def run_copy(setup, codes, copy, seed):
    """Simulate one copy with its own seed and check that every point holds its code."""
    copy_path = copy_header(setup.header, setup.folder, copy, seed)
    deck = copy_deck(copy_path, setup.netlist, setup.units, setup.resistors, setup.opamp, codes)
    values = characterise.run_ngspice(setup.folder, f"copy{copy}", deck)
    wrong = sum(values[f"wrong_{code}"] for code in codes)
    regulation = max(abs(values[f"offset_{code}"]) for code in codes)
    if wrong or regulation > 1e-3:
        raise characterise.SimulationError(f"copy {copy}: {wrong:g} latch errors, NODE off by {regulation:.3g} V")
    return values


def predicted_offset(setup, values):
    """The copy's op-amp offset from its op-amp's drawn values, never from its NODE."""
    return setup.offsets.offset(characterise.drawn_values(values, setup.opamp, "amp"))


def simulated_offset(values, codes):
    """NODE less DUMPBUS that the copy solved, averaged over its codes."""
    return float(np.mean([values[f"offset_{code}"] for code in codes]))


def fed_currents(setup, values, offset=None):
    """The model's 1024 currents for the values that one copy drew.

    The offset is the copy's predicted offset unless one is given.
    """
    units, resistors = setup.units, setup.resistors
    placement = model.Placement(
        unit_branch=np.array([branch for _, branch, _ in units]),
        unit_xy=np.zeros((len(units), 2)),
        resistor_branch=np.array([branch for _, branch, _ in resistors]),
        resistor_xy=np.zeros((len(resistors), 2)),
        resistor_names=[name for name, _, _ in resistors],
    )
    try:
        delvto = np.array([values[unit_probe(name, "delvto")] for name, _, _ in units])
        factuo = np.array([values[unit_probe(name, "factuo")] for name, _, _ in units])
        branch_resistors = np.array([values[resistor_probe(name)] for name, _, _ in resistors])
        ladder = np.array([values[ladder_probe(name)] for name in model.LADDER_RESISTORS])
    except KeyError as error:
        raise characterise.SimulationError(f"the copy printed no {error.args[0]}") from error

    fed = model.Parameters(**vars(setup.parameters))
    fed.ladder_resistance = float(ladder.mean())
    draw = model.Draw(
        unit_error=setup.slope * delvto + setup.mobility * (factuo - 1),
        resistor_error=branch_resistors / branch_resistors.mean() - 1,
        ladder_error=ladder / ladder.mean() - 1,
        offset=predicted_offset(setup, values) if offset is None else offset,
    )
    return model.currents(placement, fed, draw)


def measured_currents(values, codes):
    return {code: values[f"current_{code}"] for code in codes}
