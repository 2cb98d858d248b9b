Run crossings_dnl
=================

Command: ``make`` target running ``signoff sim runs/runs.toml dnl --corner slow,fast_low,ss_bcs,ff_wcs --out build/runs/crossings_dnl -j 2 --samples 0``

Commit: ef03855

Result: signoff sim finished.

::

   dnl slow: rc_vds_min_v=0.23018, top_minus_x_mv=4.8672, latch_errors=0, pin_error_mv=0.01, msb_carry_mean_low_lsb=0.013, carry_dnl_low_lsb=0.013, lsb_low_na=99.866, fs_current_low_ua=102.16, msb_carry_mean_high_lsb=0.0242, carry_dnl_high_lsb=0.0242, lsb_high_na=99.874, fs_current_high_ua=102.17, zero_current_low_na=0.914, zero_current_high_na=1.476, fallbacks=0, carry_dnl_lsb=0.0242, zero_current_na=1.476
   dnl fast_low: rc_vds_min_v=0.30672, top_minus_x_mv=4.5871, latch_errors=0, pin_error_mv=0.01, msb_carry_mean_low_lsb=0.0186, carry_dnl_low_lsb=0.0255, lsb_low_na=99.904, fs_current_low_ua=102.2, msb_carry_mean_high_lsb=0.035, carry_dnl_high_lsb=0.035, lsb_high_na=99.915, fs_current_high_ua=102.22, zero_current_low_na=1.351, zero_current_high_na=3.49, fallbacks=0, carry_dnl_lsb=0.035, zero_current_na=3.49
   dnl ss_bcs: rc_vds_min_v=0.32427, top_minus_x_mv=5.2629, latch_errors=0, pin_error_mv=0.01, msb_carry_mean_low_lsb=0.0189, carry_dnl_low_lsb=0.0189, lsb_low_na=99.871, fs_current_low_ua=102.17, msb_carry_mean_high_lsb=0.0355, carry_dnl_high_lsb=0.0355, lsb_high_na=99.882, fs_current_high_ua=102.18, zero_current_low_na=1.231, zero_current_high_na=1.981, fallbacks=0, carry_dnl_lsb=0.0355, zero_current_na=1.981
   dnl ff_wcs: rc_vds_min_v=0.2104, top_minus_x_mv=4.1721, latch_errors=0, pin_error_mv=0.01, msb_carry_mean_low_lsb=0.0146, carry_dnl_low_lsb=0.0146, lsb_low_na=99.894, fs_current_low_ua=102.19, msb_carry_mean_high_lsb=0.0223, carry_dnl_high_lsb=0.0223, lsb_high_na=99.899, fs_current_high_ua=102.2, zero_current_low_na=0.662, zero_current_high_na=2.117, fallbacks=0, carry_dnl_lsb=0.0223, zero_current_na=2.117
   Not a sign-off. Schematic of bias_mirror, msb_array, steer_branch, rr_ladder, steer_leg and 2 more; runs in build/runs/crossings_dnl/spec
