Run datasheet_settling
======================

Command: ``make`` target running ``signoff sim signoff/emeladder.toml settling --corner slow --out build/runs/datasheet_settling -j 1``

Commit: 9b1fa71

Result: signoff sim finished.

::

   settling slow: final=1.3978..1.5, t_settle=2.6701e-05..5.8667e-05, settle_us=0.50097, carry_settle_us=0.48523
   row settling, met on the schematic: 0.50097 us (at most 2) at slow
   row carry_settling, met on the schematic: 0.48523 us (at most 2) at slow
   Not a sign-off. Schematic of sg13g2_and2_1, sg13g2_o21ai_1, sg13g2_inv_1, sg13g2_or2_1, sg13g2_a21o_1 and 6 more; runs in build/runs/datasheet_settling/spec
