Run dr4_pin_sweep
=================

Command: ``make`` target running ``signoff sim runs/runs.toml dr4_pin_sweep --corner slow,slow_hot --out build/runs/dr4_pin_sweep -j 2``

Commit: 1a9b12b with uncommitted changes

Result: signoff sim finished.

::

   dr4_pin_sweep slow: i_ua_pin_800=102.16, i_ua_pin_790=102.16, loss_lsb_pin_790=0.0011343, i_ua_pin_780=102.16, loss_lsb_pin_780=0.001156, i_ua_pin_770=102.16, loss_lsb_pin_770=0.0011724, i_ua_pin_760=102.16, loss_lsb_pin_760=0.0011902, i_ua_pin_750=102.16, loss_lsb_pin_750=0.0012098, i_ua_pin_740=102.16, loss_lsb_pin_740=0.0012316, i_ua_pin_730=102.16, loss_lsb_pin_730=0.001256, i_ua_pin_720=102.16, loss_lsb_pin_720=0.0012837, i_ua_pin_710=102.16, loss_lsb_pin_710=0.0013327, i_ua_pin_700=102.16, loss_lsb_pin_700=0.0013564
   dr4_pin_sweep slow_hot: i_ua_pin_800=102.18, i_ua_pin_790=102.18, loss_lsb_pin_790=0.0014792, i_ua_pin_780=102.18, loss_lsb_pin_780=0.0015751, i_ua_pin_770=102.18, loss_lsb_pin_770=0.0016104, i_ua_pin_760=102.18, loss_lsb_pin_760=0.0016785, i_ua_pin_750=102.18, loss_lsb_pin_750=0.0017589, i_ua_pin_740=102.18, loss_lsb_pin_740=0.001855, i_ua_pin_730=102.18, loss_lsb_pin_730=0.0019712, i_ua_pin_720=102.18, loss_lsb_pin_720=0.0021134, i_ua_pin_710=102.18, loss_lsb_pin_710=0.0022899, i_ua_pin_700=102.18, loss_lsb_pin_700=0.0025121
   Not a sign-off. Schematic of bias_mirror, msb_array, steer_branch, rr_ladder, steer_leg and 2 more; runs in build/runs/dr4_pin_sweep/spec
