Run crossings_stability
=======================

Command: ``make`` target running ``signoff sim runs/runs.toml stability --corner slow,fast_low,ss_bcs,ff_wcs --out build/runs/crossings_stability -j 2``

Commit: 9b1fa71

Result: signoff sim finished.

::

   stability slow: latch_errors=0, pm_deg=70.07, fallbacks=0
   stability fast_low: latch_errors=0, pm_deg=73.426, fallbacks=0
   stability ss_bcs: latch_errors=0, pm_deg=94.282, fallbacks=0
   stability ff_wcs: latch_errors=0, pm_deg=88.93, fallbacks=0
   Not a sign-off. Schematic of power_control, bias_mirror, msb_array, steer_branch, rr_ladder and 3 more; runs in build/runs/crossings_stability/spec
