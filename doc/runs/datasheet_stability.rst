Run datasheet_stability
=======================

Command: ``make`` target running ``signoff sim signoff/emeladder.toml stability --corner tt,slow,slow_hot,fast --out build/runs/datasheet_stability -j 1``

Commit: 43a21a7

Result: signoff sim finished.

::

   stability tt: latch_errors=0, pm_deg=94.091, fallbacks=0
   stability slow: latch_errors=0, pm_deg=71.716, fallbacks=0
   stability slow_hot: latch_errors=0, pm_deg=85.48, fallbacks=0
   stability fast: latch_errors=0, pm_deg=73.466, fallbacks=0
   row phase_margin, met on the schematic: 71.7165 deg (at least 55) at slow; 4 values from 71.716 to 94.091
   Not a sign-off. Schematic of bias_mirror, steer_branch, rr_ladder, steer_leg, opamp and 1 more; runs in build/runs/datasheet_stability/spec
