Run dnl_rc
==========

Command: ``make`` target running ``signoff sim runs/dnl_rc.toml dnl --corner tt,slow_hot --out build/runs/dnl_rc -j 2``

Commit: ef03855

Result: FAILED with exit code 1.

::

   dnl tt: rc_vds_min_v=0.27227, top_minus_x_mv=4.4939, latch_errors=0, pin_error_mv=0.01, msb_carry_mean_low_lsb=0.0258, carry_dnl_low_lsb=0.028, lsb_low_na=99.746, fs_current_low_ua=102.04, msb_carry_mean_high_lsb=0.0375, carry_dnl_high_lsb=0.0397, lsb_high_na=99.754, fs_current_high_ua=102.05, zero_current_low_na=1.033, zero_current_high_na=1.611, fallbacks=0, carry_dnl_lsb=0.0397, zero_current_na=1.611
   dnl slow_hot: ngspice had not finished after 30 minutes (patience = 3 triples every time-out); see build/runs/dnl_rc/spec/dnl/slow_hot/run.log
   Not a sign-off. Schematic of bias_mirror, steer_branch, rr_ladder, steer_leg, opamp and 1 more; runs in build/runs/dnl_rc/spec
