# Rewrite the leaf-cell schematics

from pathlib import Path

from . import bias_mirror, msb_array, opamp, out_stage, rr_ladder, steer_branch, steer_leg
from .sheet import write

CELLS = (bias_mirror, msb_array, steer_branch, steer_leg, rr_ladder, opamp, out_stage)

folder = Path(__file__).resolve().parent.parent
for module in CELLS:
    path = write(module.CELL, folder)
    print(f"wrote {path.relative_to(folder.parent)}")
