Run crossings_compliance
========================

Command: ``make`` target running ``signoff sim runs/runs.toml compliance --corner slow,fast_low,ss_bcs,ff_wcs --out build/runs/crossings_compliance -j 2``

Commit: ef03855

Result: signoff sim finished.

::

   compliance slow: latch_errors=0, pin_error_mv=0.0083177, fs_change_lsb=0.08617, fallbacks=0
   compliance fast_low: latch_errors=0, pin_error_mv=0.013519, fs_change_lsb=0.1324, fallbacks=0
   compliance ss_bcs: latch_errors=0, pin_error_mv=0.012481, fs_change_lsb=0.12413, fallbacks=0
   compliance ff_wcs: latch_errors=0, pin_error_mv=0.0069393, fs_change_lsb=0.068486, fallbacks=0
   Not a sign-off. Schematic of bias_mirror, msb_array, steer_branch, rr_ladder, steer_leg and 2 more; runs in build/runs/crossings_compliance/spec
