Run datasheet_stability
=======================

Command: ``make`` target running ``signoff sim signoff/emeladder.toml stability --corner tt,slow,slow_hot,fast --out build/runs/datasheet_stability -j 1``

Commit: 513174f with uncommitted changes

Result: signoff sim finished.

::

   stability tt: crossover=8.2899e+05..1.2174e+06, phase_at=-86.246..-73.578, pm_deg=93.754
   stability slow: crossover=1.4614e+06..4.8057e+06, phase_at=-88.308..-60.897, pm_deg=91.692
   stability slow_hot: crossover=5.3454e+05..7.2932e+05, phase_at=-94.769..-84.099, pm_deg=85.231
   stability fast: crossover=5.7643e+05..7.7183e+05, phase_at=-106.83..-97.722, pm_deg=73.175
   row phase_margin, met on the schematic: 73.175 deg (at least 55) at fast; 4 values from 73.175 to 93.754
   Not a sign-off. Schematic of bias_mirror, steer_branch, rr_ladder, steer_leg, opamp and 1 more; runs in build/runs/datasheet_stability/spec
