#!/usr/bin/env python3
"""emeladder agreement bench: model against transistors, copy by copy, at the MSB carries"""

import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from emeladder import characterise, copies, linearity, model  # noqa: E402

COPIES = 20
CODES = [0, 1023] + [code for carry in model.MSB_CARRIES for code in (carry - 1, carry)]


def main():
    settings = characterise.environment()
    folder = pathlib.Path(settings["SIGNOFF_DIR"])
    header, netlist = settings["SIGNOFF_HEADER"], settings["SIGNOFF_NETLIST"]
    units, resistors = characterise.array_devices(netlist)

    # the model's sensitivities at this corner, from the cells run
    parameters, values = characterise.characterise(folder, header, netlist, with_noise=False)
    _, slope, mobility = characterise.unit_fit(values)
    print(f"agreement: unit drive error = {slope:.4g} /V x delvto + {mobility:.4g} x (factuo - 1)", flush=True)

    # each copy in a run of its own, seeded from the sample and the copy
    sample = int(settings["SIGNOFF_SEED"] or 0)
    predictions, measurements = [], []
    start = None
    for copy in range(1, COPIES + 1):
        seed = 100 * sample + copy
        drawn = copies.run_copy(folder, header, netlist, units, resistors, CODES, copy, seed, start)
        start = start or copies.start_point(drawn)
        measured = model.msb_carry_dnl(copies.measured_currents(drawn, CODES))
        predicted = model.msb_carry_dnl(copies.fed_currents(drawn, CODES, units, resistors, parameters,
                                                            slope, mobility))
        predictions.append(predicted)
        measurements.append(measured)
        print(f"agreement: copy {copy} seed {seed}: transistors "
              + " ".join(f"{value:+.3f}" for value in measured) + " LSB, model "
              + " ".join(f"{value:+.3f}" for value in predicted) + " LSB", flush=True)

    differences = np.array(predictions) - np.array(measurements)
    print(f"agreement: mean difference {differences.mean():+.4f} LSB, "
          f"spread {differences.std(ddof=1):.4f} LSB over {differences.size} carries")
    print(f"msb_dnl_error_lsb = {model.paired_error(predictions, measurements):.5g}")


if __name__ == "__main__":
    try:
        main()
    except (characterise.SimulationError, model.PlacementError, linearity.SweepError) as error:
        print(f"agreement: {error}", file=sys.stderr)
        sys.exit(1)
