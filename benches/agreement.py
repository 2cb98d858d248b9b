#!/usr/bin/env python3
"""emeladder agreement bench: model against transistors, copy by copy, at the MSB carries"""

import concurrent.futures
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from emeladder import characterise, copies, linearity, model  # noqa: E402

COPIES = 20
# copies simulated side by side, each ngspice run on one thread
COPY_WORKERS = 2
CODES = [0, 1023] + [code for carry in model.MSB_CARRIES for code in (carry - 1, carry)]


def main():
    setup = copies.prepare()

    # Simulate each copy in a run of its own, seeded from the sample and the copy. Two run
    # side by side, because this bench queues last of the sign-off and sets its end.
    seeds = {copy: 100 * setup.sample + copy for copy in range(1, COPIES + 1)}
    with concurrent.futures.ThreadPoolExecutor(max_workers=COPY_WORKERS) as pool:
        runs = {copy: pool.submit(copies.run_copy, setup, CODES, copy, seed) for copy, seed in seeds.items()}

    # compare model and transistors in copy order
    predictions, measurements, offsets = [], [], []
    for copy, seed in seeds.items():
        drawn = runs[copy].result()
        measured = model.msb_carry_dnl(copies.measured_currents(drawn, CODES))
        predicted = model.msb_carry_dnl(copies.fed_currents(setup, drawn))
        predictions.append(predicted)
        measurements.append(measured)
        offsets.append((copies.predicted_offset(setup, drawn), copies.simulated_offset(drawn, CODES)))
        print(f"agreement: copy {copy} seed {seed}: transistors "
              + " ".join(f"{value:+.3f}" for value in measured) + " LSB, model "
              + " ".join(f"{value:+.3f}" for value in predicted) + " LSB", flush=True)
        solved = [drawn[f"offset_{code}"] for code in CODES]
        print(f"agreement: copy {copy} op-amp offset {1e6 * offsets[-1][0]:+.2f} uV from its drawn values, "
              f"NODE - DUMPBUS {1e6 * offsets[-1][1]:+.2f} uV simulated "
              f"({1e6 * (max(solved) - min(solved)):.2f} uV from code to code)", flush=True)

    # the offset model against what the copies solved, which feeds nothing
    offsets = np.array(offsets)
    error = offsets[:, 0] - offsets[:, 1]
    print(f"agreement: predicted less simulated offset, mean {1e6 * error.mean():+.2f} uV, "
          f"rms {1e6 * np.sqrt(np.mean(error ** 2)):.2f} uV, worst {1e6 * np.abs(error).max():.2f} uV, "
          f"against a simulated spread of {1e6 * offsets[:, 1].std(ddof=1):.1f} uV")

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
