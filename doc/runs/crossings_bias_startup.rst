Run crossings_bias_startup
==========================

Command: ``make`` target running ``signoff sim runs/runs.toml bias_startup --corner slow,fast_low,ss_bcs,ff_wcs --out build/runs/crossings_bias_startup -j 2``

Commit: ef03855

Result: signoff sim finished.

::

   bias_startup slow: iref_peak=1.4102, iref_final=1.2773, vbc_final=1.277, tail_final=2.1476, vdd_final=3, iref_peak_v=1.4102, iref_v=1.2773, vbc_offset_mv=-0.382, tail_headroom_v=0.85241
   bias_startup fast_low: iref_peak=1.0806, iref_final=0.96639, vbc_final=0.96603, tail_final=1.5566, vdd_final=3, iref_peak_v=1.0806, iref_v=0.96639, vbc_offset_mv=-0.3662, tail_headroom_v=1.4433
   bias_startup ss_bcs: iref_peak=1.3054, iref_final=1.1853, vbc_final=1.185, tail_final=2.0557, vdd_final=3, iref_peak_v=1.3054, iref_v=1.1853, vbc_offset_mv=-0.281, tail_headroom_v=0.94433
   bias_startup ff_wcs: iref_peak=1.1956, iref_final=1.0621, vbc_final=1.0616, tail_final=1.6524, vdd_final=3.6, iref_peak_v=1.1956, iref_v=1.0621, vbc_offset_mv=-0.519, tail_headroom_v=1.9476
   Not a sign-off. Schematic of bias_mirror, msb_array, steer_branch; runs in build/runs/crossings_bias_startup/spec
