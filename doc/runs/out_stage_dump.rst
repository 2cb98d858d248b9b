Run out_stage_dump
==================

Command: ``make`` target running ``signoff sim runs/runs.toml out_stage_dump --corner tt,slow,slow_hot,fast --out build/runs/out_stage_dump -j 2``

Commit: 9b1fa71

Result: signoff sim finished.

::

   out_stage_dump tt: unit_r_ohm=7999.8, xr_v=0.42481, dump_low_v=0.52771, dump_high_v=0.52771, dump_change_mv=-9.1304e-05, dump_error_low_mv=0.50323, dump_error_high_mv=0.50313, stage_supply_ua=38.722, dump_start=0.52771, dip_low=0.49409..0.49896, dip_end=0.52771, rise_high=0.55469..0.5596, rise_end=0.52771, overshoot_high=0.52772..0.52772, overshoot_low=0.5277..0.5277, settle_fall=5.3358e-06..5.3648e-06, settle_rise=1.5341e-05..1.5365e-05, step_dip_mv_5p=33.622, step_rise_mv_5p=31.891, step_overshoot_mv_5p=0.0101, step_settle_us_5p=0.36484, step_dip_mv_10p=28.754, step_rise_mv_10p=26.978, step_overshoot_mv_10p=0.0121, step_settle_us_10p=0.34079
   out_stage_dump slow: unit_r_ohm=8714.7, xr_v=0.45771, dump_low_v=0.56981, dump_high_v=0.56981, dump_change_mv=-7.1325e-05, dump_error_low_mv=0.55534, dump_error_high_mv=0.55527, stage_supply_ua=38.645, dump_start=0.56981, dip_low=0.5385..0.54333, dip_end=0.56981, rise_high=0.59469..0.59953, rise_end=0.56981, overshoot_high=0.56981..0.56981, overshoot_low=0.56981..0.56981, settle_fall=5.3994e-06..5.4384e-06, settle_rise=1.5365e-05..1.5418e-05, step_dip_mv_5p=31.313, step_rise_mv_5p=29.724, step_overshoot_mv_5p=0.003, step_settle_us_5p=0.4384, step_dip_mv_10p=26.481, step_rise_mv_10p=24.875, step_overshoot_mv_10p=0.004, step_settle_us_10p=0.41811
   out_stage_dump slow_hot: unit_r_ohm=8974.2, xr_v=0.47533, dump_low_v=0.59076, dump_high_v=0.59076, dump_change_mv=-0.00013644, dump_error_low_mv=0.55716, dump_error_high_mv=0.55702, stage_supply_ua=38.668, dump_start=0.59076, dip_low=0.55113..0.55649, dip_end=0.59076, rise_high=0.6229..0.62835, rise_end=0.59076, overshoot_high=0.59077..0.59077, overshoot_low=0.59074..0.59075, settle_fall=5.4946e-06..5.5095e-06, settle_rise=1.5464e-05..1.55e-05, step_dip_mv_5p=39.624, step_rise_mv_5p=37.588, step_overshoot_mv_5p=0.01, step_settle_us_5p=0.50955, step_dip_mv_10p=34.264, step_rise_mv_10p=32.139, step_overshoot_mv_10p=0.0158, step_settle_us_10p=0.49462
   out_stage_dump fast: unit_r_ohm=7347.1, xr_v=0.39873, dump_low_v=0.49323, dump_high_v=0.49323, dump_change_mv=-0.00014207, dump_error_low_mv=0.45083, dump_error_high_mv=0.45068, stage_supply_ua=38.866, dump_start=0.49323, dip_low=0.45477..0.45973, dip_end=0.49323, rise_high=0.52468..0.52975, rise_end=0.49323, overshoot_high=0.49324..0.49324, overshoot_low=0.49321..0.49321, settle_fall=5.2495e-06..5.2838e-06, settle_rise=1.5269e-05..1.5436e-05, step_dip_mv_5p=38.456, step_rise_mv_5p=36.524, step_overshoot_mv_5p=0.0178, step_settle_us_5p=0.28377, step_dip_mv_10p=33.497, step_rise_mv_10p=31.45, step_overshoot_mv_10p=0.0174, step_settle_us_10p=0.43626
   Not a sign-off. Schematic of bias_mirror, out_stage; runs in build/runs/out_stage_dump/spec
