emeladder compliance: full scale as the pin moves across its range
.include $ROOT/benches/fixtures.spice
.include $ROOT/benches/code_inputs.spice
.include $ROOT/spice/emeladder_core.spice

Vvdd VDD 0 {vdd}
Vvddd VDDD 0 {vddd}
Xiref IREF 0 iref_source
Xdut VDD VDDD 0 IREF IOUT T1 T2 T3 T4 T5 T6 T7 B0 B1 B2 B3 B4 B5 B6 emeladder_core

* load source placed so that the pin sits at v(pin_target) for the current in v(expected)
Vpin pin_target 0 0.8
Vexpected expected 0 0
Bload load_drive 0 V = v(pin_target) + v(expected) * 1k
Xload IOUT load_drive 0 pin_load
.param pin=0.8

.include $ROOT/build/bench/core_nodesets.spice

.option reltol=1e-5

.control
* zero scale at the low end, for the LSB, and the start point of the nodesets
op
let zero_now = (v(load_drive) - v(IOUT)) / 1k
let supply_now = v(VDD)
set zero_text = $&zero_now
let high_end = supply_now - 0.8
set high_end_text = $&high_end
.endc
.include $ROOT/build/bench/core_nodesets_low.spice
.control

* every switch line on
foreach line t1 t2 t3 t4 t5 t6 t7 b0 b1 b2 b3 b4 b5 b6
  alterparam $line=1
end
reset

* sweep the pin twice, the second time with the measured full scale
alter vexpected dc = 102.3u
dc vpin 0.8 $high_end_text 0.05
let full_now = (v(load_drive) - v(IOUT)) / 1k
let full_first = full_now[0]
set full_text = $&full_first
alter vexpected dc = $full_text
dc vpin 0.8 $high_end_text 0.05
let full = (v(load_drive) - v(IOUT)) / 1k
* write the curve for the datasheet plot
set wr_singlescale
set wr_vecnames
wrdata compliance_full.txt v(IOUT) full
let pin_error = abs(v(IOUT) - v(pin_target))
let lsb = (full[0] - $zero_text) / 1023
let pin_error_mv = vecmax(pin_error) * 1000
let change = (vecmax(full) - vecmin(full)) / lsb
print full

echo "pin_error_mv = $&pin_error_mv"
if pin_error_mv > 2
  echo "compliance: the pin was more than 2 mV off its place"
  quit 1
end
echo "fs_change_lsb = $&change"
.endc
.end
