Run crossings_out_stage
=======================

Command: ``make`` target running ``signoff sim runs/runs.toml out_stage_dump --corner slow,fast_low,ss_bcs,ff_wcs --out build/runs/crossings_out_stage -j 2``

Commit: 1a9b12b with uncommitted changes

Result: signoff sim finished.

::

   out_stage_dump slow: unit_r_ohm=8714.7, xr_v=0.45771, dump_low_v=0.5698, dump_high_v=0.5698, dump_change_mv=-4.2102e-05, dump_error_low_mv=0.54622, dump_error_high_mv=0.54618, stage_supply_ua=38.646, dump_start=0.5698, dip_low=0.53614..0.54025, dip_end=0.5698, rise_high=0.59777..0.6021, rise_end=0.5698, overshoot_high=0.56991..0.57035, overshoot_low=0.56948..0.56952, settle_fall=5.6716e-06..5.8726e-06, settle_rise=1.5708e-05..1.5826e-05, step_dip_mv_5p=33.666, step_rise_mv_5p=32.302, step_overshoot_mv_5p=0.322, step_settle_us_5p=0.70769, step_dip_mv_10p=29.547, step_rise_mv_10p=27.97, step_overshoot_mv_10p=0.5532, step_settle_us_10p=0.87262
   out_stage_dump fast_low: unit_r_ohm=7347.1, xr_v=0.39873, dump_low_v=0.49321, dump_high_v=0.49321, dump_change_mv=-9.0819e-05, dump_error_low_mv=0.43464, dump_error_high_mv=0.43455, stage_supply_ua=38.727, dump_start=0.49321, dip_low=0.45224..0.4564, dip_end=0.49321, rise_high=0.52807..0.53259, rise_end=0.49321, overshoot_high=0.49322..0.49323, overshoot_low=0.49317..0.4932, settle_fall=5.3717e-06..5.5711e-06, settle_rise=1.5398e-05..1.5679e-05, step_dip_mv_5p=40.97, step_rise_mv_5p=39.385, step_overshoot_mv_5p=0.0134, step_settle_us_5p=0.39823, step_dip_mv_10p=36.811, step_rise_mv_10p=34.862, step_overshoot_mv_10p=0.0378, step_settle_us_10p=0.67878
   out_stage_dump ss_bcs: unit_r_ohm=7135.6, xr_v=0.38395, dump_low_v=0.47571, dump_high_v=0.47571, dump_change_mv=-4.4208e-05, dump_error_low_mv=0.42641, dump_error_high_mv=0.42637, stage_supply_ua=38.678, dump_start=0.47571, dip_low=0.44273..0.44662, dip_end=0.47571, rise_high=0.50328..0.50737, rise_end=0.47571, overshoot_high=0.47572..0.47573, overshoot_low=0.47567..0.4757, settle_fall=5.3178e-06..5.4775e-06, settle_rise=1.5411e-05..1.5531e-05, step_dip_mv_5p=32.977, step_rise_mv_5p=31.658, step_overshoot_mv_5p=0.0077, step_settle_us_5p=0.41091, step_dip_mv_10p=29.093, step_rise_mv_10p=27.57, step_overshoot_mv_10p=0.0392, step_settle_us_10p=0.53089
   out_stage_dump ff_wcs: unit_r_ohm=8974.2, xr_v=0.47413, dump_low_v=0.58956, dump_high_v=0.58956, dump_change_mv=-7.3118e-05, dump_error_low_mv=0.55883, dump_error_high_mv=0.55875, stage_supply_ua=38.789, dump_start=0.58956, dip_low=0.54782..0.55238, dip_end=0.58956, rise_high=0.62469..0.62958, rise_end=0.58956, overshoot_high=0.58958..0.58959, overshoot_low=0.5895..0.58954, settle_fall=5.4289e-06..5.4842e-06, settle_rise=1.5446e-05..1.5533e-05, step_dip_mv_5p=41.739, step_rise_mv_5p=40.017, step_overshoot_mv_5p=0.0185, step_settle_us_5p=0.44565, step_dip_mv_10p=37.18, step_rise_mv_10p=35.128, step_overshoot_mv_10p=0.0625, step_settle_us_10p=0.53271
   Not a sign-off. Schematic of bias_mirror, out_stage; runs in build/runs/crossings_out_stage/spec
