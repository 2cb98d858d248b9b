#!/usr/bin/env python3
"""emeladder sweep: every code of one drawn copy on transistors, beside the model fed with its values"""

import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from emeladder import characterise, copies, linearity, model  # noqa: E402

CODES = list(range(model.CODES))


def main():
    setup = copies.prepare()

    # one copy at every code, seeded from the sample
    drawn = copies.run_copy(setup, CODES, 1, setup.sample)
    measured = copies.measured_currents(drawn, CODES)
    predicted = copies.fed_currents(setup, drawn)
    print(f"sweep: op-amp offset {1e6 * copies.predicted_offset(setup, drawn):+.2f} uV predicted, "
          f"{1e6 * copies.simulated_offset(drawn, CODES):+.2f} uV simulated")

    # linearity of both, and the table for the datasheet plot
    measured_dnl, measured_inl = linearity.dnl_inl(measured)
    model_dnl, model_inl = linearity.dnl_inl(enumerate(predicted))
    with open(setup.folder / "sweep.csv", "w") as handle:
        handle.write("code,transistor_a,model_a,transistor_dnl_lsb,model_dnl_lsb,transistor_inl_lsb,model_inl_lsb\n")
        for code in CODES:
            dnl_pair = (measured_dnl[code - 1], model_dnl[code - 1]) if code else (0.0, 0.0)
            handle.write(f"{code},{measured[code]:.9e},{predicted[code]:.9e},{dnl_pair[0]:.5f},{dnl_pair[1]:.5f},"
                         f"{measured_inl[code]:.5f},{model_inl[code]:.5f}\n")
    print(f"sweep: seed {setup.sample}, table in sweep.csv")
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
