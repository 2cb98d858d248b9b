Run datasheet_settling
======================

Command: ``make`` target running ``signoff sim signoff/emeladder.toml settling --corner slow --out build/runs/datasheet_settling -j 1``

Commit: 43a21a7

Result: signoff sim finished.

::

   settling slow: final=1.3978..1.5, t_settle=1.4802e-05..4.6667e-05, settle_us=0.60171, carry_settle_us=0.48498
   row settling, met on the schematic: 0.60171 us (at most 2) at slow
   row carry_settling, met on the schematic: 0.48498 us (at most 2) at slow
   Not a sign-off. Schematic of sg13g2_and2_1, sg13g2_o21ai_1, sg13g2_inv_1, sg13g2_or2_1, sg13g2_a21o_1 and 7 more; runs in build/runs/datasheet_settling/spec
