Run crossings_bias_startup
==========================

Command: ``make`` target running ``signoff sim runs/runs.toml bias_startup --corner slow,fast_low,ss_bcs,ff_wcs --out build/runs/crossings_bias_startup -j 2``

Commit: 9b1fa71

Result: signoff sim finished.

::

   bias_startup slow: iref_peak=1.4305, iref_final=1.2773, vbc_final=1.2771, tail_final=2.2045, vdd_final=3, iref_peak_v=1.4305, iref_v=1.2773, vbc_offset_mv=-0.272, tail_headroom_v=0.79555
   bias_startup fast_low: iref_peak=1.091, iref_final=0.96639, vbc_final=0.96629, tail_final=1.6362, vdd_final=3, iref_peak_v=1.091, iref_v=0.96639, vbc_offset_mv=-0.1024, tail_headroom_v=1.3638
   bias_startup ss_bcs: iref_peak=1.3075, iref_final=1.1853, vbc_final=1.1852, tail_final=2.1126, vdd_final=3, iref_peak_v=1.3075, iref_v=1.1853, vbc_offset_mv=-0.155, tail_headroom_v=0.88744
   bias_startup ff_wcs: iref_peak=1.2328, iref_final=1.0621, vbc_final=1.0618, tail_final=1.732, vdd_final=3.6, iref_peak_v=1.2328, iref_v=1.0621, vbc_offset_mv=-0.292, tail_headroom_v=1.868
   Not a sign-off. Schematic of bias_mirror, msb_array, steer_branch; runs in build/runs/crossings_bias_startup/spec
