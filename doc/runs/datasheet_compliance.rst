Run datasheet_compliance
========================

Command: ``make`` target running ``signoff sim signoff/emeladder.toml compliance --corner slow --out build/runs/datasheet_compliance -j 1``

Commit: 9b1fa71

Result: signoff sim finished.

::

   compliance slow: latch_errors=0, pin_error_mv=0.0084272, fs_change_lsb=0.086134, fallbacks=0
   row compliance, met on the schematic: 0.0861336 LSB (at most 0.25) at slow
   row compliance_corners, met on the schematic: 0.0861336 LSB (at most 0.25) at slow
   Not a sign-off. Schematic of steer_branch, rr_ladder, steer_leg, opamp, out_stage; runs in build/runs/datasheet_compliance/spec
