Run carry_tail
==============

Command: ``make`` target running ``signoff sim signoff/emeladder.toml dnl --corner tt --out build/runs/carry_tail -j 6 --samples 200``

Commit: 43a21a7

Result: FAILED with exit code 1.

::

   dnl tt: rc_vds_min_v=0.27227, top_minus_x_mv=4.9146, latch_errors=0, pin_error_mv=0.01, msb_carry_mean_low_lsb=0.0171, carry_dnl_low_lsb=0.0171, lsb_low_na=99.881, fs_current_low_ua=102.18, msb_carry_mean_high_lsb=0.0287, carry_dnl_high_lsb=0.0287, lsb_high_na=99.889, fs_current_high_ua=102.19, zero_current_low_na=1.033, zero_current_high_na=1.611, fallbacks=0, carry_dnl_lsb=0.0287, zero_current_na=1.611
   dnl tt mismatch: 1 of 200 runs failed: ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 109 more; see build/runs/carry_tail/spec/dnl/tt_sample_95/run.log
   row carry_dnl, met on the schematic: 0.0287 LSB (at most 0.5) at tt
   row carry_dnl_mismatch, not measured: 1 of 200 runs gave no value: at tt sample 95, ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 109 more; see build/runs/carry_tail/spec/dnl/tt_sample_95/run.log
   row carry_dnl_stretch, met on the schematic: 0.0287 LSB (at most 0.25) at tt
   row zero_code_current, met on the schematic: 1.611 nA (at most 50) at tt
   row zero_code_current_mismatch, not measured: 1 of 200 runs gave no value: at tt sample 95, ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 109 more; see build/runs/carry_tail/spec/dnl/tt_sample_95/run.log
   Not a sign-off. Schematic of bias_mirror, steer_branch, rr_ladder, steer_leg, opamp and 1 more; runs in build/runs/carry_tail/spec
