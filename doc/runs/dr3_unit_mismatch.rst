Run dr3_unit_mismatch
=====================

Command: ``scripts/record_run.py dr3_unit_mismatch runs/dr3_unit_mismatch.sp --corners tt --mismatch --seed 1``

Commit: 65f66f1

tt
--

Simulation passed.

- branch_sigma_pct = 0.0897774
- branch_mean_ua = 12.7878
- unit_gmid = 12.5081
- unit_ua = 0.400204
