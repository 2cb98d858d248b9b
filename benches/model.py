#!/usr/bin/env python3
"""emeladder model bench: INL yield over 500 placement-model draws"""

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from emeladder import characterise, model  # noqa: E402

DRAWS = 500


def main():
    settings = characterise.environment()
    sample = characterise.seed(settings)
    placement = model.read_placement(characterise.ROOT / "layout" / "placement.csv")

    # parameters from the cells at this corner and sample
    parameters, _, _ = characterise.characterise(settings["SIGNOFF_DIR"], settings["SIGNOFF_HEADER"],
                                                 settings["SIGNOFF_NETLIST"])
    print(f"model: {parameters}", flush=True)
    print("model: the output noise is an estimate from .noise of the array, bias and ladder at full scale, "
          f"{characterise.NOISE_BAND[0]:g} Hz to {characterise.NOISE_BAND[1]:g} Hz, without the op-amp, "
          "M_rc and the keep-alive pair", flush=True)

    # draws seeded from the sample, so that each sample has its own fixed set
    seed = 1000 + sample
    percentile, worst = model.inl_percentile(placement, parameters, DRAWS, seed)
    print(f"model: {DRAWS} draws with seed {seed}, median worst |INL| {sorted(worst)[DRAWS // 2]:.4f} LSB")
    print(f"unit_sigma_pct = {100 * parameters.unit_sigma:.5g}")
    print(f"branch_resistor_sigma_pct = {100 * parameters.branch_resistor_sigma:.5g}")
    print(f"ladder_resistor_sigma_pct = {100 * parameters.ladder_resistor_sigma:.5g}")
    print(f"offset_mean_mv = {1e3 * parameters.offset_mean:.5g}")
    print(f"offset_sigma_mv = {1e3 * parameters.offset_sigma:.5g}")
    print(f"noise_current_na = {1e9 * parameters.noise_current:.5g}")
    print(f"inl_p99_lsb = {percentile:.5g}")


if __name__ == "__main__":
    try:
        main()
    except (characterise.SimulationError, model.PlacementError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
