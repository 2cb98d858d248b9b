Run crossings_dnl
=================

Command: ``make`` target running ``signoff sim runs/runs.toml dnl --corner slow,fast_low,ss_bcs,ff_wcs --out build/runs/crossings_dnl -j 2 --samples 0``

Commit: 9b1fa71

Result: signoff sim finished.

::

   dnl slow: rc_vds_min_v=0.23018, top_minus_x_mv=4.9554, latch_errors=0, pin_error_mv=0.01, msb_carry_mean_low_lsb=0.0131, carry_dnl_low_lsb=0.0131, lsb_low_na=99.866, fs_current_low_ua=102.16, msb_carry_mean_high_lsb=0.0243, carry_dnl_high_lsb=0.0243, lsb_high_na=99.874, fs_current_high_ua=102.17, zero_current_low_na=0.914, zero_current_high_na=1.476, fallbacks=0, carry_dnl_lsb=0.0243, zero_current_na=1.476
   dnl fast_low: rc_vds_min_v=0.30672, top_minus_x_mv=4.7933, latch_errors=0, pin_error_mv=0.01, msb_carry_mean_low_lsb=0.0196, carry_dnl_low_lsb=0.0255, lsb_low_na=99.905, fs_current_low_ua=102.2, msb_carry_mean_high_lsb=0.036, carry_dnl_high_lsb=0.036, lsb_high_na=99.916, fs_current_high_ua=102.22, zero_current_low_na=1.668, zero_current_high_na=3.81, fallbacks=0, carry_dnl_lsb=0.036, zero_current_na=3.81
   dnl ss_bcs: rc_vds_min_v=0.32427, top_minus_x_mv=5.3633, latch_errors=0, pin_error_mv=0.01, msb_carry_mean_low_lsb=0.0192, carry_dnl_low_lsb=0.0192, lsb_low_na=99.871, fs_current_low_ua=102.17, msb_carry_mean_high_lsb=0.0357, carry_dnl_high_lsb=0.0357, lsb_high_na=99.882, fs_current_high_ua=102.18, zero_current_low_na=1.231, zero_current_high_na=1.981, fallbacks=0, carry_dnl_lsb=0.0357, zero_current_na=1.981
   dnl ff_wcs: rc_vds_min_v=0.2104, top_minus_x_mv=4.3511, latch_errors=0, pin_error_mv=0.01, msb_carry_mean_low_lsb=0.015, carry_dnl_low_lsb=0.015, lsb_low_na=99.894, fs_current_low_ua=102.19, msb_carry_mean_high_lsb=0.0227, carry_dnl_high_lsb=0.0227, lsb_high_na=99.899, fs_current_high_ua=102.2, zero_current_low_na=1.011, zero_current_high_na=2.467, fallbacks=0, carry_dnl_lsb=0.0227, zero_current_na=2.467
   Not a sign-off. Schematic of power_control, bias_mirror, msb_array, steer_branch, rr_ladder and 3 more; runs in build/runs/crossings_dnl/spec
