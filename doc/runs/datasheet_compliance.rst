Run datasheet_compliance
========================

Command: ``make`` target running ``signoff sim signoff/emeladder.toml compliance --corner slow --out build/runs/datasheet_compliance -j 1``

Commit: 513174f

Result: signoff sim finished.

::

   compliance slow: pin_error_mv=0.0095, fs_change_lsb=0.097823
   row compliance, met on the schematic: 0.0978232 LSB (at most 0.25) at slow
   Not a sign-off. Schematic of bias_mirror, steer_branch, rr_ladder, steer_leg, opamp and 1 more; runs in build/runs/datasheet_compliance/spec
