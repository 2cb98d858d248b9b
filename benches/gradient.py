#!/usr/bin/env python3
"""emeladder gradient bench: MSB-segment INL under a 1% gradient across the array"""

import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from emeladder import characterise, model  # noqa: E402

SLOPE = 0.01


def main():
    settings = characterise.environment()
    placement = model.read_placement(characterise.ROOT / "layout" / "placement.csv")

    # operating point and switches of this corner
    parameters, _, _ = characterise.characterise(settings["SIGNOFF_DIR"], settings["SIGNOFF_HEADER"],
                                                 settings["SIGNOFF_NETLIST"], with_noise=False, offsets=None)
    print(f"gradient: degeneration (gm + gmb + gds) R = {parameters.degeneration:.4g}", flush=True)
    extent = placement.extent()
    print(f"gradient: {100 * SLOPE:g} % across {extent[0]:.1f} um along x and {extent[1]:.1f} um along y")

    # each kind of device along each axis alone, then the worst direction
    for kind in ("unit", "resistor"):
        for axis, name in ((0, "x"), (1, "y")):
            output = model.currents(placement, parameters, model.gradient_draw(placement, kind, axis, SLOPE))
            print(f"gradient: {kind} gradient along {name}, worst |INL| {model.worst_inl(output):.5f} LSB")
    worst, by_code = model.gradient_inl(placement, parameters, SLOPE)
    print(f"gradient: worst direction at code {int(np.argmax(by_code))}")
    print(f"msb_inl_lsb = {worst:.5g}")


if __name__ == "__main__":
    try:
        main()
    except (characterise.SimulationError, model.PlacementError) as error:
        print(f"gradient: {error}", file=sys.stderr)
        sys.exit(1)
