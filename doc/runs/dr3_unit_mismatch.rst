Run dr3_unit_mismatch
=====================

Command: ``make`` target running ``signoff sim runs/runs.toml dr3_unit_mismatch --corner tt --out build/runs/dr3_unit_mismatch -j 2 --samples 2``

Commit: 013f184 with uncommitted changes

Result: signoff sim finished.

::

   dr3_unit_mismatch tt mismatch: branch_sigma_pct=0.061122..0.072994(sigma 0.00839), branch_mean_ua=12.786..12.793(sigma 0.00509), unit_gmid=12.495..12.503(sigma 0.0058), unit_ua=0.40062..0.40153(sigma 0.000641)
   row branch_sigma, met on the schematic: 0.0729935 % (at most 0.1) at tt sample 1; 2 values from 0.061122 to 0.072994
   Not a sign-off. Schematic of bias_mirror, msb_array; runs in build/runs/dr3_unit_mismatch/spec

Over the mismatch samples:

- branch_sigma: 2 samples, median 0.0729935 %, 95th percentile 0.0729935 %, worst 0.0729935 %
