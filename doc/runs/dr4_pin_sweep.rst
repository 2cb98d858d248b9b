Run dr4_pin_sweep
=================

Command: ``make`` target running ``signoff sim runs/runs.toml dr4_pin_sweep --corner slow,slow_hot --out build/runs/dr4_pin_sweep -j 2``

Commit: 78919c0

Result: FAILED with exit code 1.

::

   dr4_pin_sweep slow: ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 131 more; see build/runs/dr4_pin_sweep/spec/dr4_pin_sweep/slow/run.log
   dr4_pin_sweep slow_hot: i_ua_pin_800=102.18, i_ua_pin_790=102.18, loss_lsb_pin_790=0.0015241, i_ua_pin_780=102.18, loss_lsb_pin_780=0.0015785, i_ua_pin_770=102.18, loss_lsb_pin_770=0.0016418, i_ua_pin_760=102.18, loss_lsb_pin_760=0.0017161, i_ua_pin_750=102.18, loss_lsb_pin_750=0.0018043, i_ua_pin_740=102.18, loss_lsb_pin_740=0.0019102, i_ua_pin_730=102.18, loss_lsb_pin_730=0.0020386, i_ua_pin_720=102.18, loss_lsb_pin_720=0.0021965, i_ua_pin_710=102.18, loss_lsb_pin_710=0.0023934, i_ua_pin_700=102.18, loss_lsb_pin_700=0.0026423
   Not a sign-off. Schematic of power_control, bias_mirror, msb_array, steer_branch, rr_ladder and 3 more; runs in build/runs/dr4_pin_sweep/spec
