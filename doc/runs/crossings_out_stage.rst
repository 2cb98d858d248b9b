Run crossings_out_stage
=======================

Command: ``make`` target running ``signoff sim runs/runs.toml out_stage_dump --corner slow,fast_low,ss_bcs,ff_wcs --out build/runs/crossings_out_stage -j 2``

Commit: 9b1fa71

Result: signoff sim finished.

::

   out_stage_dump slow: unit_r_ohm=8714.7, xr_v=0.45771, dump_low_v=0.56981, dump_high_v=0.56981, dump_change_mv=-7.1325e-05, dump_error_low_mv=0.55534, dump_error_high_mv=0.55527, stage_supply_ua=38.645, dump_start=0.56981, dip_low=0.5385..0.54333, dip_end=0.56981, rise_high=0.59469..0.59953, rise_end=0.56981, overshoot_high=0.56981..0.56981, overshoot_low=0.56981..0.56981, settle_fall=5.3994e-06..5.4384e-06, settle_rise=1.5365e-05..1.5418e-05, step_dip_mv_5p=31.313, step_rise_mv_5p=29.724, step_overshoot_mv_5p=0.003, step_settle_us_5p=0.4384, step_dip_mv_10p=26.481, step_rise_mv_10p=24.875, step_overshoot_mv_10p=0.004, step_settle_us_10p=0.41811
   out_stage_dump fast_low: unit_r_ohm=7347.1, xr_v=0.39873, dump_low_v=0.49323, dump_high_v=0.49323, dump_change_mv=-0.0001565, dump_error_low_mv=0.45163, dump_error_high_mv=0.45147, stage_supply_ua=38.729, dump_start=0.49323, dip_low=0.45471..0.45968, dip_end=0.49323, rise_high=0.52472..0.5298, rise_end=0.49323, overshoot_high=0.49324..0.49324, overshoot_low=0.49321..0.49321, settle_fall=5.2459e-06..5.2805e-06, settle_rise=1.5265e-05..1.5437e-05, step_dip_mv_5p=38.514, step_rise_mv_5p=36.578, step_overshoot_mv_5p=0.0174, step_settle_us_5p=0.28048, step_dip_mv_10p=33.55, step_rise_mv_10p=31.497, step_overshoot_mv_10p=0.0173, step_settle_us_10p=0.43741
   out_stage_dump ss_bcs: unit_r_ohm=7135.6, xr_v=0.38395, dump_low_v=0.47572, dump_high_v=0.47572, dump_change_mv=-7.651e-05, dump_error_low_mv=0.4359, dump_error_high_mv=0.43583, stage_supply_ua=38.678, dump_start=0.47572, dip_low=0.445..0.44954, dip_end=0.47572, rise_high=0.50033..0.5049, rise_end=0.47572, overshoot_high=0.47573, overshoot_low=0.47571..0.47571, settle_fall=5.2397e-06..5.2631e-06, settle_rise=1.5163e-05..1.5242e-05, step_dip_mv_5p=30.723, step_rise_mv_5p=29.183, step_overshoot_mv_5p=0.0068, step_settle_us_5p=0.24241, step_dip_mv_10p=26.174, step_rise_mv_10p=24.613, step_overshoot_mv_10p=0.0068, step_settle_us_10p=0.26306
   out_stage_dump ff_wcs: unit_r_ohm=8974.2, xr_v=0.47413, dump_low_v=0.58958, dump_high_v=0.58958, dump_change_mv=-0.00012871, dump_error_low_mv=0.57452, dump_error_high_mv=0.57439, stage_supply_ua=38.789, dump_start=0.58958, dip_low=0.55044..0.55587, dip_end=0.58958, rise_high=0.62115..0.62667, rise_end=0.58958, overshoot_high=0.58959..0.58959, overshoot_low=0.58956..0.58957, settle_fall=5.4839e-06..5.4938e-06, settle_rise=1.5453e-05..1.5485e-05, step_dip_mv_5p=39.144, step_rise_mv_5p=37.09, step_overshoot_mv_5p=0.0102, step_settle_us_5p=0.49379, step_dip_mv_10p=33.71, step_rise_mv_10p=31.575, step_overshoot_mv_10p=0.0153, step_settle_us_10p=0.48394
   Not a sign-off. Schematic of bias_mirror, out_stage; runs in build/runs/crossings_out_stage/spec
