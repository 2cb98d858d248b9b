emeladder supply: VDD and VDDD current at codes 1023 and 0
.include $ROOT/benches/fixtures.spice
.include $ROOT/benches/supply_stimulus.spice
.include $ROOT/build/logic/emeladder_logic.spice
.include $ROOT/spice/emeladder_core.spice
.include $ROOT/spice/emeladder.spice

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
.save i(Vvdd) i(Vvddd) v(IOUT) v(load_drive)

.control
tran 10n 31u

* supply current drawn, averaged at the end of each code's window
let idd = -(i(Vvdd) + i(Vvddd))
let full = -1
let zero = -1
meas tran full avg idd from=27.5u to=28u
meas tran zero avg idd from=30.5u to=31u
if full = -1
  echo "supply: no current measured at code 1023"
  quit 1
end
if zero = -1
  echo "supply: no current measured at code 0"
  quit 1
end
let full_ua = full * 1e6
let zero_ua = zero * 1e6
echo "idd_code1023_ua = $&full_ua"
echo "idd_code0_ua = $&zero_ua"
let worst = zero_ua
if full_ua > zero_ua
  let worst = full_ua
end
echo "idd_ua = $&worst"
.endc
.end
