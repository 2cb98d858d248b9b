Run crossings_bias_kick
=======================

Command: ``make`` target running ``signoff sim runs/runs.toml bias_kick --corner slow,fast_low,ss_bcs,ff_wcs --out build/runs/crossings_bias_kick -j 2``

Commit: 0c9667b with uncommitted changes

Result: signoff sim finished.

::

   bias_kick slow: vbn_before=1.0379, vbc_before=1.277, iout_final=8.9487e-05, xr_level=0.45771, x_level=0.46147, vbn_low=1.0377, vbn_high=1.0379, vbc_low=1.2724, vbc_high=1.2771, t_settle=2.0064e-06, vbn_kick_mv=0.17, vbc_kick_mv=4.515, settle_us=0.006407, iout_ua=89.487, x_offset_mv=3.7631
   bias_kick fast_low: vbn_before=0.76444, vbc_before=0.96603, iout_final=8.953e-05, xr_level=0.39873, x_level=0.40447, vbn_low=0.76415, vbn_high=0.76446, vbc_low=0.95845, vbc_high=0.96612, t_settle=2.3295e-06, vbn_kick_mv=0.2936, vbc_kick_mv=7.5799, settle_us=0.32949, iout_ua=89.53, x_offset_mv=5.7398
   bias_kick ss_bcs: vbn_before=0.98923, vbc_before=1.185, iout_final=8.9495e-05, xr_level=0.38395, x_level=0.38801, vbn_low=0.98903, vbn_high=0.98924, vbc_low=1.1796, vbc_high=1.1852, t_settle=2.0707e-06, vbn_kick_mv=0.1911, vbc_kick_mv=5.39, settle_us=0.070651, iout_ua=89.495, x_offset_mv=4.0624
   bias_kick ff_wcs: vbn_before=0.81545, vbc_before=1.0616, iout_final=8.9513e-05, xr_level=0.47413, x_level=0.47965, vbn_low=0.81501, vbn_high=0.81547, vbc_low=1.0495, vbc_high=1.0617, t_settle=2.4375e-06, vbn_kick_mv=0.441, vbc_kick_mv=12.123, settle_us=0.43751, iout_ua=89.513, x_offset_mv=5.5151
   Not a sign-off. Schematic of bias_mirror, msb_array, steer_branch; runs in build/runs/crossings_bias_kick/spec
