Run crossings_bias_kick
=======================

Command: ``make`` target running ``signoff sim runs/runs.toml bias_kick --corner slow,fast_low,ss_bcs,ff_wcs --out build/runs/crossings_bias_kick -j 2``

Commit: ef03855

Result: signoff sim finished.

::

   bias_kick slow: vbn_before=1.0379, vbc_before=1.277, iout_final=8.9487e-05, xr_level=0.45771, x_level=0.46141, vbn_low=1.0377, vbn_high=1.0379, vbc_low=1.2738, vbc_high=1.277, t_settle=2.0069e-06, vbn_kick_mv=0.118, vbc_kick_mv=3.134, settle_us=0.006879, iout_ua=89.487, x_offset_mv=3.7049
   bias_kick fast_low: vbn_before=0.76444, vbc_before=0.96603, iout_final=8.9527e-05, xr_level=0.39873, x_level=0.4034, vbn_low=0.76441, vbn_high=0.76444, vbc_low=0.96495, vbc_high=0.96603, t_settle=2.0068e-06, vbn_kick_mv=0.0325, vbc_kick_mv=1.0743, settle_us=0.006758, iout_ua=89.527, x_offset_mv=4.6647
   bias_kick ss_bcs: vbn_before=0.98923, vbc_before=1.185, iout_final=8.9495e-05, xr_level=0.38395, x_level=0.38795, vbn_low=0.98909, vbn_high=0.98923, vbc_low=1.1813, vbc_high=1.185, t_settle=2.0404e-06, vbn_kick_mv=0.1327, vbc_kick_mv=3.745, settle_us=0.04037, iout_ua=89.495, x_offset_mv=4.006
   bias_kick ff_wcs: vbn_before=0.81545, vbc_before=1.0616, iout_final=8.9511e-05, xr_level=0.47413, x_level=0.4785, vbn_low=0.81543, vbn_high=0.81545, vbc_low=1.061, vbc_high=1.0616, t_settle=2.0054e-06, vbn_kick_mv=0.0213, vbc_kick_mv=0.591, settle_us=0.005365, iout_ua=89.511, x_offset_mv=4.3685
   Not a sign-off. Schematic of bias_mirror, msb_array, steer_branch; runs in build/runs/crossings_bias_kick/spec
