Run crossings_dnl
=================

Command: ``make`` target running ``signoff sim runs/runs.toml dnl --corner slow,fast_low,ss_bcs,ff_wcs --out build/runs/crossings_dnl -j 2 --samples 0``

Commit: bb0559d

Result: signoff sim finished.

::

   dnl slow: rc_vds_min_v=0.23019, top_minus_x_mv=5.6574, latch_errors=0, pin_error_mv=0.01, msb_carry_mean_low_lsb=0.0131, lsb_low_na=99.866, fs_current_low_ua=102.16, msb_carry_mean_high_lsb=0.0245, lsb_high_na=99.875, fs_current_high_ua=102.17, fallbacks=0, carry_dnl_lsb=0.0245, zero_current_na=1.716, bit_weight_error_lsb=0.013
   dnl fast_low: rc_vds_min_v=0.30673, top_minus_x_mv=8.5556, latch_errors=0, pin_error_mv=0.01, msb_carry_mean_low_lsb=0.0189, lsb_low_na=99.904, fs_current_low_ua=102.2, msb_carry_mean_high_lsb=0.0522, lsb_high_na=99.927, fs_current_high_ua=102.23, fallbacks=0, carry_dnl_lsb=0.0522, zero_current_na=3.819, bit_weight_error_lsb=0.0238
   dnl ss_bcs: rc_vds_min_v=0.32428, top_minus_x_mv=6.0324, latch_errors=0, pin_error_mv=0.01, msb_carry_mean_low_lsb=0.019, lsb_low_na=99.871, fs_current_low_ua=102.17, msb_carry_mean_high_lsb=0.0352, lsb_high_na=99.884, fs_current_high_ua=102.18, fallbacks=0, carry_dnl_lsb=0.0352, zero_current_na=2.332, bit_weight_error_lsb=0.0181
   dnl ff_wcs: rc_vds_min_v=0.21041, top_minus_x_mv=11.103, latch_errors=0, pin_error_mv=0.01, msb_carry_mean_low_lsb=0.0147, lsb_low_na=99.894, fs_current_low_ua=102.19, msb_carry_mean_high_lsb=0.0153, lsb_high_na=99.925, fs_current_high_ua=102.23, fallbacks=0, carry_dnl_lsb=0.0153, zero_current_na=5.268, bit_weight_error_lsb=0.0083
   Not a sign-off. Schematic of bias_mirror, msb_array, steer_branch, rr_ladder, steer_leg and 2 more; runs in build/runs/crossings_dnl/spec
