Run datasheet_stability
=======================

Command: ``make`` target running ``signoff sim signoff/emeladder.toml stability --corner tt,slow,slow_hot,fast --out build/runs/datasheet_stability -j 1``

Commit: 9b1fa71

Result: signoff sim finished.

::

   stability tt: latch_errors=0, pm_deg=94.084, fallbacks=0
   stability slow: latch_errors=0, pm_deg=71.637, fallbacks=0
   stability slow_hot: latch_errors=0, pm_deg=85.474, fallbacks=0
   stability fast: latch_errors=0, pm_deg=73.453, fallbacks=0
   row phase_margin, met on the schematic: 71.6367 deg (at least 55) at slow; 4 values from 71.637 to 94.084
   Not a sign-off. Schematic of steer_branch, rr_ladder, steer_leg, opamp, out_stage; runs in build/runs/datasheet_stability/spec
