emeladder pin sweep below the compliance range at full scale
.include $ROOT/benches/fixtures.spice
.include $ROOT/benches/code_inputs.spice
.include $ROOT/spice/emeladder_core.spice

Vvdd VDD 0 {vdd}
Vvddd VDDD 0 {vddd}
Xiref IREF 0 iref_source
Xdut VDD VDDD 0 IREF IOUT T1 T2 T3 T4 T5 T6 T7 B0 B1 B2 B3 B4 B5 B6 VDDD emeladder_core

* load source placed so that the pin sits at v(pin_target) for the current in v(expected)
Vpin pin_target 0 0.8
Vexpected expected 0 102.3u
Bload load_drive 0 V = v(pin_target) + v(expected) * 1k
Xload IOUT load_drive 0 pin_load
.param pin=0.8

.include $ROOT/build/bench/core_nodesets.spice

* pivrel 1e-2, as in the compliance bench
.option reltol=1e-5 pivrel=1e-2

.control
* start point at code 0, then full scale from its nodesets. As in the compliance
* bench, the start point is solved at reltol 1e-4 (at slow it failed every fallback
* at 1e-5), and the sweeps after the reset at 1e-5 again.
option reltol=1e-4
op
.endc
.include $ROOT/build/bench/core_nodesets_low.spice
.control
foreach line t1 t2 t3 t4 t5 t6 t7 b0 b1 b2 b3 b4 b5 b6
  alterparam $line=1
end
reset

* sweep the pin down from 0.80 V, the second time with the measured full scale
dc vpin 0.8 0.7 -0.01
let full_now = (v(load_drive) - v(IOUT)) / 1k
let full_first = full_now[0]
set full_text = $&full_first
alter vexpected dc = $full_text
dc vpin 0.8 0.7 -0.01
let full = (v(load_drive) - v(IOUT)) / 1k
let pin = v(IOUT)

* current at each pin voltage, and what each 10 mV step lost
let k = 0
while k < length(full)
  let pin_mv = floor(pin[k] * 1000 + 0.5)
  let current_ua = full[k] * 1e6
  echo "i_ua_pin_$&pin_mv = $&current_ua"
  if k > 0
    let loss_lsb = (full[k - 1] - full[k]) / 100n
    echo "loss_lsb_pin_$&pin_mv = $&loss_lsb"
  end
  let k = k + 1
end
.endc
.end
