Run bias_kick
=============

Command: ``make`` target running ``signoff sim runs/runs.toml bias_kick --corner tt,slow --out build/runs/bias_kick -j 2``

Commit: 9b1fa71

Result: signoff sim finished.

::

   bias_kick tt: vbn_before=0.9185, vbc_before=1.1381, iout_final=8.9502e-05, xr_level=0.42481, x_level=0.42939, vbn_low=0.91843, vbn_high=0.9185, vbc_low=1.1363, vbc_high=1.1381, t_settle=2.0062e-06, vbn_kick_mv=0.0668, vbc_kick_mv=1.874, settle_us=0.006207, iout_ua=89.502, x_offset_mv=4.5786
   bias_kick slow: vbn_before=1.0379, vbc_before=1.2771, iout_final=8.9487e-05, xr_level=0.45771, x_level=0.4615, vbn_low=1.0377, vbn_high=1.0379, vbc_low=1.2739, vbc_high=1.2771, t_settle=2.0067e-06, vbn_kick_mv=0.117, vbc_kick_mv=3.132, settle_us=0.006735, iout_ua=89.487, x_offset_mv=3.7931
   Not a sign-off. Schematic of bias_mirror, msb_array, steer_branch; runs in build/runs/bias_kick/spec
