Run sweep_1024
==============

Command: ``make`` target running ``signoff sim runs/sweep.toml sweep --corner tt --out build/runs/sweep_1024 -j 2 --samples 2``

Commit: a08fa25 with uncommitted changes

Result: signoff sim finished.

::

   sweep tt mismatch: transistor_dnl_lsb=0.1809..0.22885(sigma 0.0339), transistor_inl_lsb=0.20297..0.29634(sigma 0.066), model_dnl_lsb=0.18787..0.22853(sigma 0.0288), model_inl_lsb=0.22208..0.30493(sigma 0.0586), dnl_difference_lsb=0.03352..0.057151(sigma 0.0167), inl_difference_lsb=0.025603..0.036148(sigma 0.00746)
   Not a sign-off. Schematic of bias_mirror, opamp, rr_ladder, steer_leg, steer_branch and 1 more; runs in build/runs/sweep_1024/spec
