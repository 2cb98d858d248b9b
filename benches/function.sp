emeladder function: codes written through the update register at power-up
.include $ROOT/benches/fixtures.spice
.include $ROOT/benches/function_stimulus.spice
.include $ROOT/build/logic/emeladder_logic.spice
.include $ROOT/spice/emeladder_core.spice
.include $ROOT/spice/emeladder.spice

* supplies ramp from zero with IREF on
Vvdd VDD 0 PWL(0 0 10u {vdd})
Vvddd VDDD 0 PWL(0 0 10u {vddd})
Xiref IREF 0 iref_source
Xload IOUT load_drive 0 pin_load

Xdut VDD VDDD 0 IREF IOUT D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 UPDATE RST_N EN emeladder

* EN tied high through 1 kOhm, so it follows VDDD
Ren VDDD EN 1k

* reset until 24 us and the first code at 25 us, after the wake-up that follows
* VDDD's arrival (up to 15 us after the release, datasheet: Power-up, power-down and EN)

* KLU: at slow, Sparse spent 89 s factoring what KLU factors in 1.2 s (design notes)
.option method=gear reltol=1e-4 klu
.save v(IOUT) v(load_drive) v(IREF)

.control
tran 10n 73u
let ipin = (v(load_drive) - v(IOUT)) / 1k
meas tran iref_peak max v(IREF) from=0 to=12u
echo "iref_peak_v = $&iref_peak"

* average the pin current at the end of each window
compose codes values 0 1023 512 511 1 2 4 8 16 32 64 0
let count = length(codes)
let current = codes * 0
let pin = codes * 0
let k = 0
while k < count
  let t_from = 25u + k * 4u + 3.5u
  let t_to = t_from + 0.5u
  let ia = -1
  let va = -1
  meas tran ia avg ipin from=$&t_from to=$&t_to
  meas tran va avg v(IOUT) from=$&t_from to=$&t_to
  if ia = -1
    echo "function: no current measured in window $&k"
    quit 1
  end
  let current[k] = ia
  let pin[k] = va
  let code = codes[k]
  echo "code $&code: i = $&ia A, v(iout) = $&va V"
  let k = k + 1
end

* error against code x 100 nA, as a share of full scale
let error = abs(current - codes * 100n) / 102.3u * 100
let max_error = vecmax(error)
let pin_min = vecmin(pin)
let pin_max = vecmax(pin)
echo "max_error_pct = $&max_error"
echo "pin_min_v = $&pin_min"
echo "pin_max_v = $&pin_max"
let full_ua = current[1] * 1e6
echo "fs_current_ua = $&full_ua"

* ladder bit weights against the measured end-point LSB
let lsb = (current[1] - current[0]) / 1023
let weight_error = 0
let k = 4
while k < 11
  let weight = codes[k] - (current[k] - current[0]) / lsb
  if abs(weight) > weight_error
    let weight_error = abs(weight)
  end
  let k = k + 1
end
echo "bit_weight_error_lsb = $&weight_error"
.endc
.end
