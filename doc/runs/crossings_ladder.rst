Run crossings_ladder
====================

Command: ``make`` target running ``signoff sim runs/runs.toml dr1_ladder --corner slow,fast_low,ss_bcs,ff_wcs --out build/runs/crossings_ladder -j 2``

Commit: 9b1fa71

Result: signoff sim finished.

::

   dr1_ladder slow: top_v=0.5882, leg0_ua=0.1, leg1_ua=0.20001, leg2_ua=0.40001, leg3_ua=0.80002, leg4_ua=1.6, leg5_ua=3.2, leg6_ua=6.3999, termination_ua=0.1, binary_error_pct=0.0037731
   dr1_ladder fast_low: top_v=0.60555, leg0_ua=0.10001, leg1_ua=0.20002, leg2_ua=0.40003, leg3_ua=0.80004, leg4_ua=1.6001, leg5_ua=3.2001, leg6_ua=6.3998, termination_ua=0.099979, binary_error_pct=0.0096806
   dr1_ladder ss_bcs: top_v=0.60841, leg0_ua=0.1, leg1_ua=0.20001, leg2_ua=0.40001, leg3_ua=0.80002, leg4_ua=1.6, leg5_ua=3.2, leg6_ua=6.3999, termination_ua=0.1, binary_error_pct=0.0037931
   dr1_ladder ff_wcs: top_v=0.5848, leg0_ua=0.10001, leg1_ua=0.20001, leg2_ua=0.40002, leg3_ua=0.80002, leg4_ua=1.6, leg5_ua=3.2, leg6_ua=6.3999, termination_ua=0.099976, binary_error_pct=0.0067242
   Not a sign-off. Schematic of rr_ladder, steer_leg; runs in build/runs/crossings_ladder/spec
