Run bias_startup
================

Command: ``make`` target running ``signoff sim runs/runs.toml bias_startup --corner tt,slow,slow_hot,fast --out build/runs/bias_startup -j 2``

Commit: 9b1fa71

Result: signoff sim finished.

::

   bias_startup tt: iref_peak=1.2851, iref_final=1.1384, vbc_final=1.1381, tail_final=1.9589, vdd_final=3.3, iref_peak_v=1.2851, iref_v=1.1384, vbc_offset_mv=-0.22, tail_headroom_v=1.3411
   bias_startup slow: iref_peak=1.4305, iref_final=1.2773, vbc_final=1.2771, tail_final=2.2045, vdd_final=3, iref_peak_v=1.4305, iref_v=1.2773, vbc_offset_mv=-0.272, tail_headroom_v=0.79555
   bias_startup slow_hot: iref_peak=1.3073, iref_final=1.161, vbc_final=1.1608, tail_final=1.9366, vdd_final=3, iref_peak_v=1.3073, iref_v=1.161, vbc_offset_mv=-0.232, tail_headroom_v=1.0634
   bias_startup fast: iref_peak=1.1033, iref_final=0.96639, vbc_final=0.96629, tail_final=1.6365, vdd_final=3.6, iref_peak_v=1.1033, iref_v=0.96639, vbc_offset_mv=-0.1016, tail_headroom_v=1.9635
   Not a sign-off. Schematic of bias_mirror, msb_array, steer_branch; runs in build/runs/bias_startup/spec
