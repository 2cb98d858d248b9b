Run crossings_stability
=======================

Command: ``make`` target running ``signoff sim runs/runs.toml stability --corner slow,fast_low,ss_bcs,ff_wcs --out build/runs/crossings_stability -j 2``

Commit: 1a9b12b with uncommitted changes

Result: signoff sim finished.

::

   stability slow: crossover=1.4629e+06..4.8386e+06, phase_at=-88.92..-60.896, pm_deg=91.08
   stability fast_low: crossover=5.7323e+05..7.6603e+05, phase_at=-106.85..-97.952, pm_deg=73.154
   stability ss_bcs: crossover=1.0791e+06..1.6229e+06, phase_at=-86.156..-72.987, pm_deg=93.844
   stability ff_wcs: crossover=5.7303e+05..8.0486e+05, phase_at=-91.297..-79.645, pm_deg=88.703
   Not a sign-off. Schematic of bias_mirror, msb_array, steer_branch, rr_ladder, steer_leg and 2 more; runs in build/runs/crossings_stability/spec
