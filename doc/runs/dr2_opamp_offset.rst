Run dr2_opamp_offset
====================

Command: ``scripts/record_run.py dr2_opamp_offset runs/dr2_opamp_offset.sp --corners tt --mismatch --seed 1``

Commit: 65f66f1

tt
--

Simulation passed.

- offset_mean_mv = 0.0488786
- offset_sigma_mv = 0.155454
- offset_budget_mv = 0.15
- keepalive_imbalance_mean_na = 0.351693
- keepalive_imbalance_sigma_na = 12.2084
