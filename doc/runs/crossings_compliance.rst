Run crossings_compliance
========================

Command: ``make`` target running ``signoff sim runs/runs.toml compliance --corner slow,fast_low,ss_bcs,ff_wcs --out build/runs/crossings_compliance -j 2``

Commit: 9b1fa71

Result: FAILED with exit code 1.

::

   compliance slow: latch_errors=0, pin_error_mv=0.0084273, fs_change_lsb=0.086134, fallbacks=0
   compliance fast_low: latch_errors=0, pin_error_mv=0.013522, fs_change_lsb=0.13193, fallbacks=0
   compliance ss_bcs: ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 158 more; see build/runs/crossings_compliance/spec/compliance/ss_bcs/run.log
   compliance ff_wcs: latch_errors=0, pin_error_mv=0.0065567, fs_change_lsb=0.068366, fallbacks=0
   Not a sign-off. Schematic of power_control, bias_mirror, msb_array, steer_branch, rr_ladder and 3 more; runs in build/runs/crossings_compliance/spec
