Run dr2_opamp_offset
====================

Command: ``make`` target running ``signoff sim runs/runs.toml dr2_opamp_offset --corner tt --out build/runs/dr2_opamp_offset -j 2 --samples 2``

Commit: 9b1fa71

Result: FAILED with exit code 1.

::

   dr2_opamp_offset tt mismatch: offset_mean_mv=-0.042887..0.021919(sigma 0.0458), offset_sigma_mv=0.11505..0.15352(sigma 0.0272), offset_budget_mv=0.15, keepalive_imbalance_mean_na=-2.9256..3.8292(sigma 4.78), keepalive_imbalance_sigma_na=12.769..16.432(sigma 2.59)
   row opamp_offset_sigma, missed on the schematic: 0.153525 mV (at most 0.15) at tt sample 1; 2 values from 0.11505 to 0.15352, 1 outside
   Not a sign-off. Schematic of opamp, out_stage; runs in build/runs/dr2_opamp_offset/spec

Over the mismatch samples:

- opamp_offset_sigma: 2 samples, median 0.153525 mV, 95th percentile 0.153525 mV, worst 0.153525 mV
