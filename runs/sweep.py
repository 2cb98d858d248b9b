#!/usr/bin/env python3
"""emeladder sweep: every code of one drawn copy on transistors, beside the model fed with its values"""

import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from emeladder import characterise, copies, linearity, model  # noqa: E402

CODES = list(range(model.CODES))


def main():
    settings = characterise.environment()
    folder = pathlib.Path(settings["SIGNOFF_DIR"])
    header, netlist = settings["SIGNOFF_HEADER"], settings["SIGNOFF_NETLIST"]
    units, resistors = characterise.array_devices(netlist)

    # the model's sensitivities, then one copy at every code
    parameters, values = characterise.characterise(folder, header, netlist, with_noise=False)
    _, slope, mobility = characterise.unit_fit(values)
    seed = int(settings["SIGNOFF_SEED"] or 0)
    drawn = copies.run_copy(folder, header, netlist, units, resistors, CODES, 1, seed)
    measured = copies.measured_currents(drawn, CODES)
    predicted = copies.fed_currents(drawn, CODES, units, resistors, parameters, slope, mobility)

    # linearity of both, and the table for the datasheet plot
    measured_dnl, measured_inl = linearity.dnl_inl(measured)
    model_dnl, model_inl = linearity.dnl_inl(enumerate(predicted))
    with open(folder / "sweep.csv", "w") as handle:
        handle.write("code,transistor_a,model_a,transistor_dnl_lsb,model_dnl_lsb,transistor_inl_lsb,model_inl_lsb\n")
        for code in CODES:
            dnl_pair = (measured_dnl[code - 1], model_dnl[code - 1]) if code else (0.0, 0.0)
            handle.write(f"{code},{measured[code]:.9e},{predicted[code]:.9e},{dnl_pair[0]:.5f},{dnl_pair[1]:.5f},"
                         f"{measured_inl[code]:.5f},{model_inl[code]:.5f}\n")
    print(f"sweep: seed {seed}, table in sweep.csv")
    print(f"transistor_dnl_lsb = {np.abs(measured_dnl).max():.5g}")
    print(f"transistor_inl_lsb = {np.abs(measured_inl).max():.5g}")
    print(f"model_dnl_lsb = {np.abs(model_dnl).max():.5g}")
    print(f"model_inl_lsb = {np.abs(model_inl).max():.5g}")
    print(f"dnl_difference_lsb = {np.abs(model_dnl - measured_dnl).max():.5g}")
    print(f"inl_difference_lsb = {np.abs(model_inl - measured_inl).max():.5g}")


if __name__ == "__main__":
    try:
        main()
    except (characterise.SimulationError, linearity.SweepError) as error:
        print(f"sweep: {error}", file=sys.stderr)
        sys.exit(1)
