Run crossings_array
===================

Command: ``make`` target running ``signoff sim runs/runs.toml array --corner slow,fast_low,ss_bcs,ff_wcs --out build/runs/crossings_array -j 2``

Commit: 0c9667b with uncommitted changes

Result: signoff sim finished.

::

   array slow: branch_difference_lsb_1=-0.014929, branch_difference_lsb_2=-0.014929, branch_difference_lsb_3=-0.014929, branch_difference_lsb_4=-0.014929, branch_difference_lsb_5=-0.014929, branch_difference_lsb_6=-0.014929, branch_difference_lsb_7=-0.014929, feed_current_ua=12.783, xr_v=0.45771, branch_error_lsb=0.014929
   array fast_low: branch_difference_lsb_1=-0.018359, branch_difference_lsb_2=-0.018359, branch_difference_lsb_3=-0.018359, branch_difference_lsb_4=-0.018359, branch_difference_lsb_5=-0.018359, branch_difference_lsb_6=-0.018359, branch_difference_lsb_7=-0.018359, feed_current_ua=12.787, xr_v=0.39873, branch_error_lsb=0.018359
   array ss_bcs: branch_difference_lsb_1=-0.009808, branch_difference_lsb_2=-0.009808, branch_difference_lsb_3=-0.009808, branch_difference_lsb_4=-0.009808, branch_difference_lsb_5=-0.009808, branch_difference_lsb_6=-0.009808, branch_difference_lsb_7=-0.009808, feed_current_ua=12.784, xr_v=0.38395, branch_error_lsb=0.009808
   array ff_wcs: branch_difference_lsb_1=-0.048276, branch_difference_lsb_2=-0.048276, branch_difference_lsb_3=-0.048276, branch_difference_lsb_4=-0.048276, branch_difference_lsb_5=-0.048276, branch_difference_lsb_6=-0.048276, branch_difference_lsb_7=-0.048276, feed_current_ua=12.786, xr_v=0.47413, branch_error_lsb=0.048276
   Not a sign-off. Schematic of bias_mirror, msb_array; runs in build/runs/crossings_array/spec
