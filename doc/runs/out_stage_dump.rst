Run out_stage_dump
==================

Command: ``make`` target running ``signoff sim runs/runs.toml out_stage_dump --corner tt,slow,slow_hot,fast --out build/runs/out_stage_dump -j 2``

Commit: 1a9b12b with uncommitted changes

Result: signoff sim finished.

::

   out_stage_dump tt: unit_r_ohm=7999.8, xr_v=0.42481, dump_low_v=0.5277, dump_high_v=0.5277, dump_change_mv=-5.2042e-05, dump_error_low_mv=0.49147, dump_error_high_mv=0.49142, stage_supply_ua=38.721, dump_start=0.5277, dip_low=0.49173..0.49585, dip_end=0.5277, rise_high=0.55783..0.5622, rise_end=0.5277, overshoot_high=0.52771..0.52775, overshoot_low=0.52767..0.52769, settle_fall=5.3501e-06..5.4992e-06, settle_rise=1.5367e-05..1.5447e-05, step_dip_mv_5p=35.972, step_rise_mv_5p=34.497, step_overshoot_mv_5p=0.012, step_settle_us_5p=0.36651, step_dip_mv_10p=31.848, step_rise_mv_10p=30.127, step_overshoot_mv_10p=0.0519, step_settle_us_10p=0.49919
   out_stage_dump slow: unit_r_ohm=8714.7, xr_v=0.45771, dump_low_v=0.5698, dump_high_v=0.5698, dump_change_mv=-4.2102e-05, dump_error_low_mv=0.54622, dump_error_high_mv=0.54618, stage_supply_ua=38.646, dump_start=0.5698, dip_low=0.53614..0.54025, dip_end=0.5698, rise_high=0.59777..0.6021, rise_end=0.5698, overshoot_high=0.56991..0.57035, overshoot_low=0.56948..0.56952, settle_fall=5.6716e-06..5.8726e-06, settle_rise=1.5708e-05..1.5826e-05, step_dip_mv_5p=33.666, step_rise_mv_5p=32.302, step_overshoot_mv_5p=0.322, step_settle_us_5p=0.70769, step_dip_mv_10p=29.547, step_rise_mv_10p=27.97, step_overshoot_mv_10p=0.5532, step_settle_us_10p=0.87262
   out_stage_dump slow_hot: unit_r_ohm=8974.2, xr_v=0.47533, dump_low_v=0.59074, dump_high_v=0.59074, dump_change_mv=-8.2935e-05, dump_error_low_mv=0.54266, dump_error_high_mv=0.54257, stage_supply_ua=38.667, dump_start=0.59074, dip_low=0.54853..0.55306, dip_end=0.59074, rise_high=0.62638..0.63124, rise_end=0.59074, overshoot_high=0.59076..0.59076, overshoot_low=0.59071..0.59073, settle_fall=5.4441e-06..5.495e-06, settle_rise=1.5458e-05..1.5535e-05, step_dip_mv_5p=42.212, step_rise_mv_5p=40.495, step_overshoot_mv_5p=0.0147, step_settle_us_5p=0.45762, step_dip_mv_10p=37.679, step_rise_mv_10p=35.635, step_overshoot_mv_10p=0.0339, step_settle_us_10p=0.53517
   out_stage_dump fast: unit_r_ohm=7347.1, xr_v=0.39873, dump_low_v=0.49321, dump_high_v=0.49321, dump_change_mv=-7.9562e-05, dump_error_low_mv=0.4346, dump_error_high_mv=0.43452, stage_supply_ua=38.865, dump_start=0.49321, dip_low=0.45231..0.45647, dip_end=0.49321, rise_high=0.52801..0.53253, rise_end=0.49321, overshoot_high=0.49322..0.49322, overshoot_low=0.49318..0.4932, settle_fall=5.3709e-06..5.5648e-06, settle_rise=1.5398e-05..1.5676e-05, step_dip_mv_5p=40.899, step_rise_mv_5p=39.317, step_overshoot_mv_5p=0.0137, step_settle_us_5p=0.39805, step_dip_mv_10p=36.742, step_rise_mv_10p=34.8, step_overshoot_mv_10p=0.0338, step_settle_us_10p=0.67647
   Not a sign-off. Schematic of bias_mirror, out_stage; runs in build/runs/out_stage_dump/spec
