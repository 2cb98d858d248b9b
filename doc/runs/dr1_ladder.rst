Run dr1_ladder
==============

Command: ``make`` target running ``signoff sim runs/runs.toml dr1_ladder --corner tt,slow,slow_hot --out build/runs/dr1_ladder -j 2``

Commit: 9b1fa71

Result: signoff sim finished.

::

   dr1_ladder tt: top_v=0.59732, leg0_ua=0.1, leg1_ua=0.20001, leg2_ua=0.40001, leg3_ua=0.80002, leg4_ua=1.6, leg5_ua=3.2, leg6_ua=6.3999, termination_ua=0.1, binary_error_pct=0.0031575
   dr1_ladder slow: top_v=0.5882, leg0_ua=0.1, leg1_ua=0.20001, leg2_ua=0.40001, leg3_ua=0.80002, leg4_ua=1.6, leg5_ua=3.2, leg6_ua=6.3999, termination_ua=0.1, binary_error_pct=0.0037731
   dr1_ladder slow_hot: top_v=0.58465, leg0_ua=0.10001, leg1_ua=0.20002, leg2_ua=0.40003, leg3_ua=0.80006, leg4_ua=1.6001, leg5_ua=3.2001, leg6_ua=6.3997, termination_ua=0.099982, binary_error_pct=0.011546
   Not a sign-off. Schematic of rr_ladder, steer_leg; runs in build/runs/dr1_ladder/spec
