Run dr1_ladder
==============

Command: ``scripts/record_run.py dr1_ladder runs/dr1_ladder.sp --corners tt,slow,slow_hot``

Commit: 65f66f1

tt
--

Simulation passed.

- top_v = 0.597325
- leg0_ua = 0.100003
- leg1_ua = 0.200006
- leg2_ua = 0.400011
- leg3_ua = 0.80002
- leg4_ua = 1.60003
- leg5_ua = 3.20002
- leg6_ua = 6.3999
- termination_ua = 0.100003
- binary_error_pct = 0.00315753

slow
----

Simulation passed.

- top_v = 0.5882
- leg0_ua = 0.100004
- leg1_ua = 0.200007
- leg2_ua = 0.400014
- leg3_ua = 0.800025
- leg4_ua = 1.60004
- leg5_ua = 3.20003
- leg6_ua = 6.39988
- termination_ua = 0.100004
- binary_error_pct = 0.00377312

slow_hot
--------

Simulation passed.

- top_v = 0.584654
- leg0_ua = 0.100012
- leg1_ua = 0.20002
- leg2_ua = 0.400034
- leg3_ua = 0.800057
- leg4_ua = 1.60008
- leg5_ua = 3.20007
- leg6_ua = 6.39974
- termination_ua = 0.0999818
- binary_error_pct = 0.0115463
