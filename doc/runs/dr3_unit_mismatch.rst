Run dr3_unit_mismatch
=====================

Command: ``make`` target running ``signoff sim runs/runs.toml dr3_unit_mismatch --corner tt --out build/runs/dr3_unit_mismatch -j 2 --samples 2``

Commit: 9b1fa71

Result: signoff sim finished.

::

   dr3_unit_mismatch tt mismatch: branch_sigma_pct=0.077419..0.079708(sigma 0.00162), branch_mean_ua=12.777..12.787(sigma 0.00728), unit_gmid=12.513..12.527(sigma 0.00997), unit_ua=0.39842..0.39977(sigma 0.00096)
   row branch_sigma, met on the schematic: 0.0797076 % (at most 0.1) at tt sample 2; 2 values from 0.077419 to 0.079708
   Not a sign-off. Schematic of bias_mirror, msb_array; runs in build/runs/dr3_unit_mismatch/spec

Over the mismatch samples:

- branch_sigma: 2 samples, median 0.0797076 %, 95th percentile 0.0797076 %, worst 0.0797076 %
