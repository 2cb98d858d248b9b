emeladder compliance: full scale as the pin moves across its range
.include $ROOT/benches/fixtures.spice
.include $ROOT/benches/core_inputs.spice
.include $ROOT/spice/emeladder_core.spice

Vvdd VDD 0 {vdd}
Vvddd VDDD 0 {vddd}
Xiref IREF 0 iref_source
Vload load_drive 0 0.9023
Xload IOUT load_drive 0 pin_load
Xdut VDD VDDD 0 IREF IOUT T1 T2 T3 T4 T5 T6 T7 B0 B1 B2 B3 B4 B5 B6 emeladder_core

.option reltol=1e-5 abstol=1e-14 srcsteps=1 gminsteps=0

.control
* Loop state lives in the const plot, because every op opens a new plot. Values
* cross over through shell variables, currents as residuals from full scale.
op
let supply_now = v(VDD)
let high_now = v(VDDD)
set supply_text = $&supply_now
set high_text = $&high_now
setplot const
let supply = $supply_text
let high = $high_text
let low_end = 0.8
let high_end = supply - 0.8

* every switch line on
foreach line t1 t2 t3 t4 t5 t6 t7 b0 b1 b2 b3 b4 b5 b6
  alter v$line dc = $&high
end

* step the pin from 0.8 V to VDD - 0.8 V, placing it twice
let steps = 8
let full = vector(steps + 1) * 0
let k = 0
let pin_error_max = 0
while k <= steps
  let pin = low_end + (high_end - low_end) * k / steps
  let drive = pin + 102.3u * 1k
  let pass = 0
  while pass < 2
    alter vload dc = $&drive
    op
    let residual_now = (v(load_drive) - v(IOUT)) / 1k - 102.3u
    let vout_now = v(IOUT)
    set residual_text = $&residual_now
    set vout_text = $&vout_now
    setplot const
    let current = 102.3u + $residual_text
    let vout = $vout_text
    let drive = pin + current * 1k
    let pass = pass + 1
  end
  let full[k] = current
  echo "pin $&vout V: i = $&current A"
  if abs(vout - pin) > pin_error_max
    let pin_error_max = abs(vout - pin)
  end
  let k = k + 1
end

* zero scale at the low end, for the LSB
foreach line t1 t2 t3 t4 t5 t6 t7 b0 b1 b2 b3 b4 b5 b6
  alter v$line dc = 0
end
alter vload dc = 0.8
op
let zero_now = (v(load_drive) - v(IOUT)) / 1k
set zero_text = $&zero_now
setplot const
let zero = $zero_text
let lsb = (full[0] - zero) / 1023

let pin_error_mv = pin_error_max * 1000
echo "pin_error_mv = $&pin_error_mv"
if pin_error_mv > 2
  echo "compliance: the pin was more than 2 mV off its place"
  quit 1
end
let change = (vecmax(full) - vecmin(full)) / lsb
echo "fs_change_lsb = $&change"
.endc
.end
