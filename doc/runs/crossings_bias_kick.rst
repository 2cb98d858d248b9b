Run crossings_bias_kick
=======================

Command: ``make`` target running ``signoff sim runs/runs.toml bias_kick --corner slow,fast_low,ss_bcs,ff_wcs --out build/runs/crossings_bias_kick -j 2``

Commit: 9b1fa71

Result: signoff sim finished.

::

   bias_kick slow: vbn_before=1.0379, vbc_before=1.2771, iout_final=8.9487e-05, xr_level=0.45771, x_level=0.4615, vbn_low=1.0377, vbn_high=1.0379, vbc_low=1.2739, vbc_high=1.2771, t_settle=2.0067e-06, vbn_kick_mv=0.117, vbc_kick_mv=3.132, settle_us=0.006735, iout_ua=89.487, x_offset_mv=3.7931
   bias_kick fast_low: vbn_before=0.76444, vbc_before=0.96629, iout_final=8.9527e-05, xr_level=0.39873, x_level=0.4036, vbn_low=0.76439, vbn_high=0.76444, vbc_low=0.9648, vbc_high=0.9663, t_settle=2.0073e-06, vbn_kick_mv=0.0477, vbc_kick_mv=1.4916, settle_us=0.007258, iout_ua=89.527, x_offset_mv=4.8709
   bias_kick ss_bcs: vbn_before=0.98923, vbc_before=1.1852, iout_final=8.9495e-05, xr_level=0.38395, x_level=0.38805, vbn_low=0.98909, vbn_high=0.98923, vbc_low=1.1814, vbc_high=1.1852, t_settle=2.0286e-06, vbn_kick_mv=0.1322, vbc_kick_mv=3.741, settle_us=0.028584, iout_ua=89.495, x_offset_mv=4.1064
   bias_kick ff_wcs: vbn_before=0.81545, vbc_before=1.0618, iout_final=8.9512e-05, xr_level=0.47413, x_level=0.47868, vbn_low=0.81543, vbn_high=0.81545, vbc_low=1.0612, vbc_high=1.0618, t_settle=2.0065e-06, vbn_kick_mv=0.0212, vbc_kick_mv=0.59, settle_us=0.006546, iout_ua=89.512, x_offset_mv=4.5475
   Not a sign-off. Schematic of bias_mirror, msb_array, steer_branch; runs in build/runs/crossings_bias_kick/spec
