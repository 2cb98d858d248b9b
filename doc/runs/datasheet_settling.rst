Run datasheet_settling
======================

Command: ``make`` target running ``signoff sim signoff/emeladder.toml settling --corner slow --out build/runs/datasheet_settling -j 1``

Commit: 513174f with uncommitted changes

Result: signoff sim finished.

::

   settling slow: final=1.3978..1.5, t_settle=1.5095e-05..4.6898e-05, settle_us=0.89486, carry_settle_us=0.82335
   row settling, met on the schematic: 0.89486 us (at most 2) at slow
   row carry_settling, met on the schematic: 0.82335 us (at most 2) at slow
   Not a sign-off. Schematic of sg13g2_and2_1, sg13g2_o21ai_1, sg13g2_inv_1, sg13g2_or2_1, sg13g2_a21o_1 and 7 more; runs in build/runs/datasheet_settling/spec
