Run carry_tail
==============

Command: ``make`` target running ``signoff sim signoff/emeladder.toml dnl --corner tt --out build/runs/carry_tail -j 6 --samples 200``

Commit: 4283789, where the run started. The recorder of that commit read the
commit when the run ended, b3f1c7a with uncommitted changes. Between the two,
the dnl bench's decks and netlists did not change, and layout/msb_array.tcl
changed only in how it computes the unit offsets (an XOR of the two GDS files
found no difference).

Result: signoff sim finished.

::

   dnl tt: rc_vds_min_v=0.27228, top_minus_x_mv=8.3523, latch_errors=0, pin_error_mv=0.01, msb_carry_mean_low_lsb=0.0172, lsb_low_na=99.881, fs_current_low_ua=102.18, msb_carry_mean_high_lsb=0.0274, lsb_high_na=99.896, fs_current_high_ua=102.2, fallbacks=0, carry_dnl_lsb=0.0274, zero_current_na=2.754, bit_weight_error_lsb=0.0139
   dnl tt mismatch: rc_vds_min_v=0.26764..0.27611(sigma 0.00168), top_minus_x_mv=4.3001..13.255(sigma 1.95), latch_errors=0, pin_error_mv=0.01..0.05(sigma 0.00797), msb_carry_mean_low_lsb=-0.2749..0.4203(sigma 0.123), lsb_low_na=99.666..100.1(sigma 0.075), fs_current_low_ua=101.94..102.41(sigma 0.0785), msb_carry_mean_high_lsb=-0.265..0.4298(sigma 0.123), lsb_high_na=99.682..100.11(sigma 0.075), fs_current_high_ua=101.96..102.42(sigma 0.0786), fallbacks=0, carry_dnl_lsb=0.0866..0.5308(sigma 0.0831), zero_current_na=0.919..42.257(sigma 8.06), bit_weight_error_lsb=0.011..0.2059(sigma 0.0401)
   row carry_dnl, met on the schematic: 0.0274 LSB (at most 0.5) at tt
   row carry_dnl_mismatch, met on the schematic: 0.5308 LSB (at most 0.9) at tt sample 34; 200 values from 0.0866 to 0.5308
   row carry_dnl_stretch, met on the schematic: 0.0274 LSB (at most 0.25) at tt
   row zero_code_current, met on the schematic: 2.754 nA (at most 50) at tt
   row zero_code_current_mismatch, met on the schematic: 42.257 nA (at most 50) at tt sample 125; 200 values from 0.919 to 42.257
   Not a sign-off. Schematic of bias_mirror, steer_branch, rr_ladder, steer_leg, opamp and 1 more; runs in build/runs/carry_tail/spec

Over the mismatch samples:

- carry_dnl_mismatch: 200 samples, median 0.231 LSB, 95th percentile 0.3896 LSB, worst 0.5308 LSB
- zero_code_current_mismatch: 200 samples, median 11.962 nA, 95th percentile 26.127 nA, worst 42.257 nA
