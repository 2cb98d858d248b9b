Run bias_kick
=============

Command: ``make`` target running ``signoff sim runs/runs.toml bias_kick --corner tt,slow --out build/runs/bias_kick -j 2``

Commit: 783edb6 with uncommitted changes

Result: signoff sim finished.

::

   bias_kick tt: vbn_before=0.9185, vbc_before=1.138, iout_final=8.9502e-05, xr_level=0.42481, x_level=0.4294, vbn_low=0.91818, vbn_high=0.91852, vbc_low=1.1289, vbc_high=1.1381, t_settle=2.2654e-06, vbn_kick_mv=0.3261, vbc_kick_mv=9.075, settle_us=0.2654, iout_ua=89.502, x_offset_mv=4.5854
   bias_kick slow: vbn_before=1.0379, vbc_before=1.277, iout_final=8.9487e-05, xr_level=0.45771, x_level=0.46147, vbn_low=1.0377, vbn_high=1.0379, vbc_low=1.2724, vbc_high=1.2771, t_settle=2.0064e-06, vbn_kick_mv=0.17, vbc_kick_mv=4.515, settle_us=0.006407, iout_ua=89.487, x_offset_mv=3.7631
   Not a sign-off. Schematic of bias_mirror, msb_array, steer_branch; runs in build/runs/bias_kick/spec
