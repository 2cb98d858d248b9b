Run crossings_array
===================

Command: ``make`` target running ``signoff sim runs/runs.toml array --corner slow,fast_low,ss_bcs,ff_wcs --out build/runs/crossings_array -j 2``

Commit: 9b1fa71

Result: signoff sim finished.

::

   array slow: branch_difference_low_lsb_1=-0.0017734, branch_difference_low_lsb_2=-0.0017734, branch_difference_low_lsb_3=-0.0017734, branch_difference_low_lsb_4=-0.0017734, branch_difference_low_lsb_5=-0.0017734, branch_difference_low_lsb_6=-0.0017734, branch_difference_low_lsb_7=-0.0017734, com_low_v=0.78707, feed_current_low_ua=12.783, xr_low_v=0.45771, branch_error_low_lsb=0.0017734, branch_difference_high_lsb_1=0.0099179, branch_difference_high_lsb_2=0.0099179, branch_difference_high_lsb_3=0.0099179, branch_difference_high_lsb_4=0.0099179, branch_difference_high_lsb_5=0.0099179, branch_difference_high_lsb_6=0.0099179, branch_difference_high_lsb_7=0.0099179, com_high_v=1.7586, feed_current_high_ua=12.783, xr_high_v=0.45771, branch_error_high_lsb=0.0099179, branch_error_lsb=0.0099179
   array fast_low: branch_difference_low_lsb_1=0.0089916, branch_difference_low_lsb_2=0.0089916, branch_difference_low_lsb_3=0.0089916, branch_difference_low_lsb_4=0.0089916, branch_difference_low_lsb_5=0.0089916, branch_difference_low_lsb_6=0.0089916, branch_difference_low_lsb_7=0.0089916, com_low_v=0.78119, feed_current_low_ua=12.787, xr_low_v=0.39873, branch_error_low_lsb=0.0089916, branch_difference_high_lsb_1=0.025025, branch_difference_high_lsb_2=0.025025, branch_difference_high_lsb_3=0.025025, branch_difference_high_lsb_4=0.025025, branch_difference_high_lsb_5=0.025025, branch_difference_high_lsb_6=0.025025, branch_difference_high_lsb_7=0.025025, com_high_v=1.3141, feed_current_high_ua=12.787, xr_high_v=0.39873, branch_error_high_lsb=0.025025, branch_error_lsb=0.025025
   array ss_bcs: branch_difference_low_lsb_1=-0.0012168, branch_difference_low_lsb_2=-0.0012168, branch_difference_low_lsb_3=-0.0012168, branch_difference_low_lsb_4=-0.0012168, branch_difference_low_lsb_5=-0.0012168, branch_difference_low_lsb_6=-0.0012168, branch_difference_low_lsb_7=-0.0012168, com_low_v=0.78707, feed_current_low_ua=12.784, xr_low_v=0.38395, branch_error_low_lsb=0.0012168, branch_difference_high_lsb_1=0.015745, branch_difference_high_lsb_2=0.015745, branch_difference_high_lsb_3=0.015745, branch_difference_high_lsb_4=0.015745, branch_difference_high_lsb_5=0.015745, branch_difference_high_lsb_6=0.015745, branch_difference_high_lsb_7=0.015745, com_high_v=1.7586, feed_current_high_ua=12.784, xr_high_v=0.38395, branch_error_high_lsb=0.015745, branch_error_lsb=0.015745
   array ff_wcs: branch_difference_low_lsb_1=0.0027114, branch_difference_low_lsb_2=0.0027114, branch_difference_low_lsb_3=0.0027114, branch_difference_low_lsb_4=0.0027114, branch_difference_low_lsb_5=0.0027114, branch_difference_low_lsb_6=0.0027114, branch_difference_low_lsb_7=0.0027114, com_low_v=0.7812, feed_current_low_ua=12.786, xr_low_v=0.47413, branch_error_low_lsb=0.0027114, branch_difference_high_lsb_1=0.010585, branch_difference_high_lsb_2=0.010585, branch_difference_high_lsb_3=0.010585, branch_difference_high_lsb_4=0.010585, branch_difference_high_lsb_5=0.010585, branch_difference_high_lsb_6=0.010585, branch_difference_high_lsb_7=0.010585, com_high_v=1.3293, feed_current_high_ua=12.786, xr_high_v=0.47413, branch_error_high_lsb=0.010585, branch_error_lsb=0.010585
   Not a sign-off. Schematic of bias_mirror, msb_array; runs in build/runs/crossings_array/spec
