Run sweep_1024
==============

Command: ``make`` target running ``signoff sim runs/sweep.toml sweep --corner tt --out build/runs/sweep_1024 -j 2 --samples 2``

Commit: 43a21a7

Result: signoff sim finished.

::

   sweep tt mismatch: transistor_dnl_lsb=0.16963..0.26128(sigma 0.0648), transistor_inl_lsb=0.18759..0.46807(sigma 0.198), model_dnl_lsb=0.19204..0.29197(sigma 0.0707), model_inl_lsb=0.20019..0.48485(sigma 0.201), dnl_difference_lsb=0.030093..0.038132(sigma 0.00568), inl_difference_lsb=0.023127..0.03174(sigma 0.00609)
   Not a sign-off. Schematic of bias_mirror, opamp, rr_ladder, steer_leg, steer_branch and 1 more; runs in build/runs/sweep_1024/spec
