Run bias_kick
=============

Command: ``make`` target running ``signoff sim runs/runs.toml bias_kick --corner tt,slow --out build/runs/bias_kick -j 2``

Commit: 43a21a7

Result: signoff sim finished.

::

   bias_kick tt: vbn_before=0.9185, vbc_before=1.138, iout_final=8.9501e-05, xr_level=0.42481, x_level=0.42927, vbn_low=0.91843, vbn_high=0.91851, vbc_low=1.1361, vbc_high=1.138, t_settle=2.0065e-06, vbn_kick_mv=0.0669, vbc_kick_mv=1.877, settle_us=0.00655, iout_ua=89.501, x_offset_mv=4.4542
   bias_kick slow: vbn_before=1.0379, vbc_before=1.277, iout_final=8.9487e-05, xr_level=0.45771, x_level=0.46141, vbn_low=1.0377, vbn_high=1.0379, vbc_low=1.2738, vbc_high=1.277, t_settle=2.0069e-06, vbn_kick_mv=0.118, vbc_kick_mv=3.134, settle_us=0.006879, iout_ua=89.487, x_offset_mv=3.7049
   Not a sign-off. Schematic of bias_mirror, msb_array, steer_branch; runs in build/runs/bias_kick/spec
