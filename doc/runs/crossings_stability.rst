Run crossings_stability
=======================

Command: ``make`` target running ``signoff sim runs/runs.toml stability --corner slow,fast_low,ss_bcs,ff_wcs --out build/runs/crossings_stability -j 2``

Commit: ef03855

Result: signoff sim finished.

::

   stability slow: latch_errors=0, pm_deg=70.13, fallbacks=0
   stability fast_low: latch_errors=0, pm_deg=73.437, fallbacks=0
   stability ss_bcs: latch_errors=0, pm_deg=94.308, fallbacks=0
   stability ff_wcs: latch_errors=0, pm_deg=88.944, fallbacks=0
   Not a sign-off. Schematic of bias_mirror, msb_array, steer_branch, rr_ladder, steer_leg and 2 more; runs in build/runs/crossings_stability/spec
