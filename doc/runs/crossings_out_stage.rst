Run crossings_out_stage
=======================

Command: ``make`` target running ``signoff sim runs/runs.toml out_stage_dump --corner slow,fast_low,ss_bcs,ff_wcs --out build/runs/crossings_out_stage -j 2``

Commit: ef03855

Result: signoff sim finished.

::

   out_stage_dump slow: unit_r_ohm=8714.7, xr_v=0.45771, dump_low_v=0.56981, dump_high_v=0.56981, dump_change_mv=-7.1332e-05, dump_error_low_mv=0.55534, dump_error_high_mv=0.55527, stage_supply_ua=38.645, dump_start=0.56981, dip_low=0.53848..0.54332, dip_end=0.56981, rise_high=0.59469..0.59955, rise_end=0.56981, overshoot_high=0.56981..0.56981, overshoot_low=0.56981..0.56981, settle_fall=5.3989e-06..5.4382e-06, settle_rise=1.5364e-05..1.5418e-05, step_dip_mv_5p=31.333, step_rise_mv_5p=29.741, step_overshoot_mv_5p=0.003, step_settle_us_5p=0.43825, step_dip_mv_10p=26.49, step_rise_mv_10p=24.882, step_overshoot_mv_10p=0.004, step_settle_us_10p=0.418
   out_stage_dump fast_low: unit_r_ohm=7347.1, xr_v=0.39873, dump_low_v=0.49323, dump_high_v=0.49323, dump_change_mv=-0.00015631, dump_error_low_mv=0.45164, dump_error_high_mv=0.45148, stage_supply_ua=38.729, dump_start=0.49323, dip_low=0.4547..0.45967, dip_end=0.49323, rise_high=0.52473..0.52982, rise_end=0.49323, overshoot_high=0.49324..0.49324, overshoot_low=0.49321..0.49321, settle_fall=5.2463e-06..5.281e-06, settle_rise=1.5266e-05..1.5437e-05, step_dip_mv_5p=38.53, step_rise_mv_5p=36.591, step_overshoot_mv_5p=0.0175, step_settle_us_5p=0.28098, step_dip_mv_10p=33.56, step_rise_mv_10p=31.504, step_overshoot_mv_10p=0.0173, step_settle_us_10p=0.43683
   out_stage_dump ss_bcs: unit_r_ohm=7135.6, xr_v=0.38395, dump_low_v=0.47572, dump_high_v=0.47572, dump_change_mv=-7.6505e-05, dump_error_low_mv=0.4359, dump_error_high_mv=0.43583, stage_supply_ua=38.678, dump_start=0.47572, dip_low=0.44498..0.44954, dip_end=0.47572, rise_high=0.50034..0.50492, rise_end=0.47572, overshoot_high=0.47573, overshoot_low=0.47571..0.47571, settle_fall=5.2391e-06..5.2628e-06, settle_rise=1.5163e-05..1.5242e-05, step_dip_mv_5p=30.741, step_rise_mv_5p=29.198, step_overshoot_mv_5p=0.0069, step_settle_us_5p=0.24203, step_dip_mv_10p=26.183, step_rise_mv_10p=24.62, step_overshoot_mv_10p=0.0069, step_settle_us_10p=0.26277
   out_stage_dump ff_wcs: unit_r_ohm=8974.2, xr_v=0.47413, dump_low_v=0.58958, dump_high_v=0.58958, dump_change_mv=-0.00012852, dump_error_low_mv=0.57453, dump_error_high_mv=0.5744, stage_supply_ua=38.79, dump_start=0.58958, dip_low=0.55042..0.55586, dip_end=0.58958, rise_high=0.62116..0.62668, rise_end=0.58958, overshoot_high=0.58959..0.58959, overshoot_low=0.58956..0.58957, settle_fall=5.4843e-06..5.4941e-06, settle_rise=1.5453e-05..1.5485e-05, step_dip_mv_5p=39.161, step_rise_mv_5p=37.105, step_overshoot_mv_5p=0.0102, step_settle_us_5p=0.49408, step_dip_mv_10p=33.718, step_rise_mv_10p=31.581, step_overshoot_mv_10p=0.0153, step_settle_us_10p=0.48432
   Not a sign-off. Schematic of bias_mirror, out_stage; runs in build/runs/crossings_out_stage/spec
