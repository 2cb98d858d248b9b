Run dr4_pin_sweep
=================

Command: ``scripts/record_run.py dr4_pin_sweep runs/dr4_pin_sweep.sp --corners slow,slow_hot``

Commit: 65f66f1

slow
----

Simulation passed.

- i_ua_pin_800 = 102.163
- i_ua_pin_790 = 102.163
- loss_lsb_pin_790 = 0.00576223
- i_ua_pin_780 = 102.161
- loss_lsb_pin_780 = 0.012685
- i_ua_pin_770 = 102.155
- loss_lsb_pin_770 = 0.0683189
- i_ua_pin_760 = 101.879
- loss_lsb_pin_760 = 2.76023
- i_ua_pin_751 = 101.548
- loss_lsb_pin_751 = 3.30525
- i_ua_pin_741 = 101.217
- loss_lsb_pin_741 = 3.31526
- i_ua_pin_731 = 100.884
- loss_lsb_pin_731 = 3.32469
- i_ua_pin_722 = 100.551
- loss_lsb_pin_722 = 3.33356
- i_ua_pin_712 = 100.217
- loss_lsb_pin_712 = 3.34195
- i_ua_pin_702 = 99.8815
- loss_lsb_pin_702 = 3.34989

slow_hot
--------

Simulation passed.

- i_ua_pin_800 = 102.157
- i_ua_pin_790 = 101.855
- loss_lsb_pin_790 = 3.01785
- i_ua_pin_781 = 101.55
- loss_lsb_pin_781 = 3.05326
- i_ua_pin_771 = 101.243
- loss_lsb_pin_771 = 3.06658
- i_ua_pin_761 = 100.935
- loss_lsb_pin_761 = 3.07919
- i_ua_pin_752 = 100.626
- loss_lsb_pin_752 = 3.09117
- i_ua_pin_742 = 100.316
- loss_lsb_pin_742 = 3.10258
- i_ua_pin_732 = 100.005
- loss_lsb_pin_732 = 3.11347
- i_ua_pin_722 = 99.6922
- loss_lsb_pin_722 = 3.12388
- i_ua_pin_713 = 99.3788
- loss_lsb_pin_713 = 3.13387
- i_ua_pin_703 = 99.0645
- loss_lsb_pin_703 = 3.14349
