emeladder pin sweep below the compliance range at full scale
.include $ROOT/benches/fixtures.spice
.include $ROOT/benches/core_inputs.spice
.include $ROOT/spice/emeladder_core.spice

Vvdd VDD 0 {vdd}
Vvddd VDDD 0 {vddd}
Xiref IREF 0 iref_source
Vload load_drive 0 0.8
Xload IOUT load_drive 0 pin_load
Xdut VDD VDDD 0 IREF IOUT T1 T2 T3 T4 T5 T6 T7 B0 B1 B2 B3 B4 B5 B6 emeladder_core

.option reltol=1e-5 abstol=1e-14 srcsteps=1 gminsteps=0

.control
* Loop state lives in the const plot, because every op opens a new plot.
op
let high_now = v(VDDD)
set high_text = $&high_now
setplot const
let high = $high_text
foreach line t1 t2 t3 t4 t5 t6 t7 b0 b1 b2 b3 b4 b5 b6
  alter v$line dc = $&high
end

* step the pin from 0.80 V down to 0.70 V, placing it twice at each step
let previous = 0
let k = 0
while k <= 10
  let pin = 0.80 - k * 0.01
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
  let pin_mv = floor(vout * 1000 + 0.5)
  echo "pin $&vout V: i = $&current A"
  echo "i_pin_$&pin_mv = $&current"
  if k > 0
    let loss_lsb = (previous - current) / 100n
    echo "loss_lsb_pin_$&pin_mv = $&loss_lsb"
  end
  let previous = current
  let k = k + 1
end
.endc
.end
