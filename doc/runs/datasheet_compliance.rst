Run datasheet_compliance
========================

Command: ``make`` target running ``signoff sim signoff/emeladder.toml compliance --corner slow --out build/runs/datasheet_compliance -j 1``

Commit: 43a21a7

Result: signoff sim finished.

::

   compliance slow: latch_errors=0, pin_error_mv=0.0083177, fs_change_lsb=0.08617, fallbacks=0
   row compliance, met on the schematic: 0.0861696 LSB (at most 0.25) at slow
   row compliance_corners, met on the schematic: 0.0861696 LSB (at most 0.25) at slow
   Not a sign-off. Schematic of bias_mirror, steer_branch, rr_ladder, steer_leg, opamp and 1 more; runs in build/runs/datasheet_compliance/spec
