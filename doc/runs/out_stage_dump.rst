Run out_stage_dump
==================

Command: ``make`` target running ``signoff sim runs/runs.toml out_stage_dump --corner tt,slow,slow_hot,fast --out build/runs/out_stage_dump -j 2``

Commit: 43a21a7

Result: signoff sim finished.

::

   out_stage_dump tt: unit_r_ohm=7999.8, xr_v=0.42481, dump_low_v=0.52771, dump_high_v=0.52771, dump_change_mv=-9.1268e-05, dump_error_low_mv=0.50323, dump_error_high_mv=0.50313, stage_supply_ua=38.722, dump_start=0.52771, dip_low=0.49407..0.49895, dip_end=0.52771, rise_high=0.5547..0.55962, rise_end=0.52771, overshoot_high=0.52772..0.52772, overshoot_low=0.5277..0.5277, settle_fall=5.3359e-06..5.3647e-06, settle_rise=1.5341e-05..1.5365e-05, step_dip_mv_5p=33.639, step_rise_mv_5p=31.906, step_overshoot_mv_5p=0.0101, step_settle_us_5p=0.3651, step_dip_mv_10p=28.762, step_rise_mv_10p=26.985, step_overshoot_mv_10p=0.0121, step_settle_us_10p=0.34065
   out_stage_dump slow: unit_r_ohm=8714.7, xr_v=0.45771, dump_low_v=0.56981, dump_high_v=0.56981, dump_change_mv=-7.1332e-05, dump_error_low_mv=0.55534, dump_error_high_mv=0.55527, stage_supply_ua=38.645, dump_start=0.56981, dip_low=0.53848..0.54332, dip_end=0.56981, rise_high=0.59469..0.59955, rise_end=0.56981, overshoot_high=0.56981..0.56981, overshoot_low=0.56981..0.56981, settle_fall=5.3989e-06..5.4382e-06, settle_rise=1.5364e-05..1.5418e-05, step_dip_mv_5p=31.333, step_rise_mv_5p=29.741, step_overshoot_mv_5p=0.003, step_settle_us_5p=0.43825, step_dip_mv_10p=26.49, step_rise_mv_10p=24.882, step_overshoot_mv_10p=0.004, step_settle_us_10p=0.418
   out_stage_dump slow_hot: unit_r_ohm=8974.2, xr_v=0.47533, dump_low_v=0.59076, dump_high_v=0.59076, dump_change_mv=-0.00013644, dump_error_low_mv=0.55716, dump_error_high_mv=0.55702, stage_supply_ua=38.668, dump_start=0.59076, dip_low=0.55112..0.55649, dip_end=0.59076, rise_high=0.6229..0.62836, rise_end=0.59076, overshoot_high=0.59077..0.59077, overshoot_low=0.59074..0.59075, settle_fall=5.495e-06..5.5098e-06, settle_rise=1.5465e-05..1.55e-05, step_dip_mv_5p=39.642, step_rise_mv_5p=37.603, step_overshoot_mv_5p=0.01, step_settle_us_5p=0.50982, step_dip_mv_10p=34.272, step_rise_mv_10p=32.145, step_overshoot_mv_10p=0.0158, step_settle_us_10p=0.49497
   out_stage_dump fast: unit_r_ohm=7347.1, xr_v=0.39873, dump_low_v=0.49323, dump_high_v=0.49323, dump_change_mv=-0.00014191, dump_error_low_mv=0.45084, dump_error_high_mv=0.4507, stage_supply_ua=38.867, dump_start=0.49323, dip_low=0.45475..0.45972, dip_end=0.49323, rise_high=0.52468..0.52976, rise_end=0.49323, overshoot_high=0.49324..0.49324, overshoot_low=0.49321..0.49321, settle_fall=5.2499e-06..5.2842e-06, settle_rise=1.5269e-05..1.5436e-05, step_dip_mv_5p=38.472, step_rise_mv_5p=36.537, step_overshoot_mv_5p=0.0179, step_settle_us_5p=0.28425, step_dip_mv_10p=33.506, step_rise_mv_10p=31.457, step_overshoot_mv_10p=0.0174, step_settle_us_10p=0.43559
   Not a sign-off. Schematic of bias_mirror, out_stage; runs in build/runs/out_stage_dump/spec
