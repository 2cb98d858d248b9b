Output stage DUMP holder, dumped-current range and load step
.include $ROOT/benches/fixtures.spice

* supplies, the output stage on its own source
Vvdd VDD 0 {vdd}
Vstage STAGE_VDD 0 {vdd}
Xiref IREF 0 iref_source
Xbias VDD 0 IREF VBN VBC VBP XR VCS 0 VDD bias_mirror
Xdut STAGE_VDD 0 VBP VBN XR GATE NODE DUMP IOUT VCS 0 0 VDD out_stage

* core levels at ladder code 0 with the pin at 0.8 V
Vgate GATE 0 1.25
Vnode NODE 0 0.55
Viout IOUT 0 0.8

* ladder draw out of DUMP, code 127, with a step to code 0 and back
Iladder DUMP 0 0.1u
Istep DUMP 0 dc 0 pulse(0 12.7u 5u 1n 1n 10u 30u)

* op-amp input, seven leg switches and wiring on DUMPBUS
Cbus DUMP 0 5p

* ladder unit resistor at this corner
XRunit RUNIT 0 0 rppd w=2.5e-6 l=77.02e-6 m=1 b=0
Vrunit RUNIT 0 1

.options method=gear reltol=1e-4

.control
echo "out_stage_dump: operating point at 0.1 uA"
op
let r = 1 / (-i(vrunit))
let dump_low = v(DUMP)
let xr = v(XR)
let stage_supply_ua = 1e6 * (-i(vstage) - 0.1u)
set first = $curplot

echo "out_stage_dump: operating point at 12.8 uA"
alter iladder dc = 12.8u
op
let dump_high = v(DUMP)

* figures of the two operating points
let r = {$first}.r
let xr = {$first}.xr
let dump_low = {$first}.dump_low
let stage_supply_ua = {$first}.stage_supply_ua
let dump_change_mv = 1000 * (dump_high - dump_low)
let error_low_mv = 1000 * (dump_low - xr - 12.8u * r)
let error_high_mv = 1000 * (dump_high - xr - 12.8u * r)
echo "unit_r_ohm = $&r"
echo "xr_v = $&xr"
echo "dump_low_v = $&dump_low"
echo "dump_high_v = $&dump_high"
echo "dump_change_mv = $&dump_change_mv"
echo "dump_error_low_mv = $&error_low_mv"
echo "dump_error_high_mv = $&error_high_mv"
echo "stage_supply_ua = $&stage_supply_ua"

alter iladder dc = 0.1u

* load steps with 5 pF and with 10 pF on DUMP
foreach bus 5p 10p
  echo "out_stage_dump: load step 0.1 uA to 12.8 uA and back, $bus on DUMP"
  alter cbus = $bus
  tran 2n 25u
  let dump_start = -1
  let dip_low = -1
  let dip_end = -1
  let rise_high = -1
  let rise_end = -1
  let overshoot_high = -1
  let overshoot_low = -1
  meas tran dump_start find v(DUMP) at=4.9u
  meas tran dip_low min v(DUMP) from=5u to=15u
  meas tran dip_end find v(DUMP) at=14.9u
  meas tran rise_high max v(DUMP) from=15u to=25u
  meas tran rise_end find v(DUMP) at=24.9u
  meas tran overshoot_high max v(DUMP) from=6u to=15u
  meas tran overshoot_low min v(DUMP) from=16u to=25u
  if dump_start < 0 or dip_low < 0 or dip_end < 0 or rise_high < 0 or rise_end < 0 or overshoot_high < 0 or overshoot_low < 0
    echo "out_stage_dump: a step level was not found"
    quit 1
  end

  * last exit from a 1 mV band around each settled level, held negative outside its window
  let inside_fall = (time gt 5u) * (time lt 14.9u)
  let band_fall = inside_fall * (abs(v(DUMP) - dip_end) - 1m) - (1 - inside_fall)
  let inside_rise = (time gt 15u) * (time lt 24.9u)
  let band_rise = inside_rise * (abs(v(DUMP) - rise_end) - 1m) - (1 - inside_rise)
  let settle_fall = -1
  let settle_rise = -1
  meas tran settle_fall when band_fall=0 fall=last
  meas tran settle_rise when band_rise=0 fall=last
  if settle_fall < 0 or settle_rise < 0
    echo "out_stage_dump: DUMP never left its 1 mV band after a step"
    quit 1
  end
  let step_dip_mv = 1000 * (dump_start - dip_low)
  let step_rise_mv = 1000 * (rise_high - rise_end)
  let overshoot_mv = 1000 * max(overshoot_high - dip_end, rise_end - overshoot_low)
  let settle_us = 1e6 * max(settle_fall - 5u, settle_rise - 15u)
  echo "step_dip_mv_$bus = $&step_dip_mv"
  echo "step_rise_mv_$bus = $&step_rise_mv"
  echo "step_overshoot_mv_$bus = $&overshoot_mv"
  echo "step_settle_us_$bus = $&settle_us"
end
.endc
.end
