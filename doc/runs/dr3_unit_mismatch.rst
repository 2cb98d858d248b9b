Run dr3_unit_mismatch
=====================

Command: ``make`` target running ``signoff sim runs/runs.toml dr3_unit_mismatch --corner tt --out build/runs/dr3_unit_mismatch -j 2 --samples 2``

Commit: 43a21a7

Result: signoff sim finished.

::

   dr3_unit_mismatch tt mismatch: branch_sigma_pct=0.064022..0.082008(sigma 0.0127), branch_mean_ua=12.778..12.787(sigma 0.00665), unit_gmid=12.511..12.52(sigma 0.00615), unit_ua=0.39896..0.39994(sigma 0.000695)
   row branch_sigma, met on the schematic: 0.0820082 % (at most 0.1) at tt sample 1; 2 values from 0.064022 to 0.082008
   Not a sign-off. Schematic of bias_mirror, msb_array; runs in build/runs/dr3_unit_mismatch/spec

Over the mismatch samples:

- branch_sigma: 2 samples, median 0.0820082 %, 95th percentile 0.0820082 %, worst 0.0820082 %
