Run bias_startup
================

Command: ``make`` target running ``signoff sim runs/runs.toml bias_startup --corner tt,slow,slow_hot,fast --out build/runs/bias_startup -j 2``

Commit: 43a21a7

Result: signoff sim finished.

::

   bias_startup tt: iref_peak=1.2652, iref_final=1.1384, vbc_final=1.138, tail_final=1.8934, vdd_final=3.3, iref_peak_v=1.2652, iref_v=1.1384, vbc_offset_mv=-0.376, tail_headroom_v=1.4066
   bias_startup slow: iref_peak=1.4102, iref_final=1.2773, vbc_final=1.277, tail_final=2.1476, vdd_final=3, iref_peak_v=1.4102, iref_v=1.2773, vbc_offset_mv=-0.382, tail_headroom_v=0.85241
   bias_startup slow_hot: iref_peak=1.2831, iref_final=1.161, vbc_final=1.1606, tail_final=1.8539, vdd_final=3, iref_peak_v=1.2831, iref_v=1.161, vbc_offset_mv=-0.46, tail_headroom_v=1.1461
   bias_startup fast: iref_peak=1.0842, iref_final=0.96639, vbc_final=0.96603, tail_final=1.5568, vdd_final=3.6, iref_peak_v=1.0842, iref_v=0.96639, vbc_offset_mv=-0.3657, tail_headroom_v=2.0432
   Not a sign-off. Schematic of bias_mirror, msb_array, steer_branch; runs in build/runs/bias_startup/spec
