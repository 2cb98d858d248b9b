Run dr4_pin_sweep
=================

Command: ``make`` target running ``signoff sim runs/runs.toml dr4_pin_sweep --corner slow,slow_hot --out build/runs/dr4_pin_sweep -j 2``

Commit: 43a21a7

Result: signoff sim finished.

::

   dr4_pin_sweep slow: i_ua_pin_800=102.16, i_ua_pin_790=102.16, loss_lsb_pin_790=0.0011343, i_ua_pin_780=102.16, loss_lsb_pin_780=0.0011565, i_ua_pin_770=102.16, loss_lsb_pin_770=0.0011733, i_ua_pin_760=102.16, loss_lsb_pin_760=0.0011915, i_ua_pin_750=102.16, loss_lsb_pin_750=0.0012116, i_ua_pin_740=102.16, loss_lsb_pin_740=0.0012339, i_ua_pin_730=102.16, loss_lsb_pin_730=0.0012589, i_ua_pin_720=102.16, loss_lsb_pin_720=0.0012874, i_ua_pin_710=102.16, loss_lsb_pin_710=0.001338, i_ua_pin_700=102.16, loss_lsb_pin_700=0.0013625
   dr4_pin_sweep slow_hot: i_ua_pin_800=102.18, i_ua_pin_790=102.18, loss_lsb_pin_790=0.0015272, i_ua_pin_780=102.18, loss_lsb_pin_780=0.0015816, i_ua_pin_770=102.18, loss_lsb_pin_770=0.001645, i_ua_pin_760=102.18, loss_lsb_pin_760=0.0017193, i_ua_pin_750=102.18, loss_lsb_pin_750=0.0018076, i_ua_pin_740=102.18, loss_lsb_pin_740=0.0019134, i_ua_pin_730=102.18, loss_lsb_pin_730=0.0020418, i_ua_pin_720=102.18, loss_lsb_pin_720=0.0021997, i_ua_pin_710=102.18, loss_lsb_pin_710=0.0023965, i_ua_pin_700=102.18, loss_lsb_pin_700=0.0026453
   Not a sign-off. Schematic of bias_mirror, msb_array, steer_branch, rr_ladder, steer_leg and 2 more; runs in build/runs/dr4_pin_sweep/spec
