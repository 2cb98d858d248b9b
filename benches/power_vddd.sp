emeladder power: VDD first and VDDD 20 us late with IREF on, RST_N low
.include $ROOT/benches/fixtures.spice
.include $ROOT/build/logic/emeladder_logic.spice
.include $ROOT/spice/emeladder_core.spice
.include $ROOT/spice/emeladder.spice

* VDD up in 5 us, VDDD from 20 us to 30 us, IREF on throughout
Vvdd VDD 0 PWL(0 0 5u {vdd})
Vvddd VDDD 0 PWL(0 0 20u 0 30u {vddd})
Xiref IREF 0 iref_source
Xload IOUT load_drive 0 pin_load

* EN tied high through 1 kOhm, so it follows VDDD
Ren VDDD EN 1k

* reset held low from the start, all code lines low
Rreset 0 RST_N 1k
Rupdate 0 UPDATE 1k
Rd0 0 D0 1k
Rd1 0 D1 1k
Rd2 0 D2 1k
Rd3 0 D3 1k
Rd4 0 D4 1k
Rd5 0 D5 1k
Rd6 0 D6 1k
Rd7 0 D7 1k
Rd8 0 D8 1k
Rd9 0 D9 1k
Vload load_drive 0 0.8

Xdut VDD VDDD 0 IREF IOUT D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 UPDATE RST_N EN emeladder

* KLU: at slow, Sparse spent 89 s factoring what KLU factors in 1.2 s (design notes)
.option method=gear reltol=1e-4 klu
.save v(IOUT) v(load_drive) v(IREF) v(VDDD) v(xdut.xcore.xloop.xpower.off0)

.control
tran 10n 40u
let ipin = (v(load_drive) - v(IOUT)) / 1k
let off0 = v(xdut.xcore.xloop.xpower.off0)

* OFF releases when VDDD arrives
let t_rel = -1
meas tran t_rel when off0 = 1.5 fall=LAST
if t_rel < 20u
  echo "power_vddd: OFF never released after VDDD arrived"
  quit 1
end
let rel_us = t_rel * 1e6
echo "release_us = $&rel_us"
meas tran vddd_rel find v(VDDD) at=$&t_rel
echo "vddd_at_release_v = $&vddd_rel"

* IOUT with VDD up and VDDD absent, averaged over 1 us
let late_na = 0
let ta = 5u
while ta + 1u <= t_rel
  let tb = ta + 1u
  meas tran wa avg ipin from=$&ta to=$&tb
  if abs(wa) * 1e9 > late_na
    let late_na = abs(wa) * 1e9
  end
  let ta = ta + 0.1u
end
echo "late_na = $&late_na"
meas tran iref_peak max v(IREF) from=5u to=40u
echo "iref_peak_v = $&iref_peak"

* sourcing from the release on, averaged over 1 us
let worst = 0
let ta = t_rel
while ta + 1u <= 40u
  let tb = ta + 1u
  meas tran wa avg ipin from=$&ta to=$&tb
  if wa < worst
    let worst = wa
  end
  let ta = ta + 0.1u
end
let sourcing_na = -worst * 1e9
echo "sourcing_na = $&sourcing_na"

* wake at code 0: the last time the pin current is outside 50 nA
let outside = (time gt t_rel) * (abs(ipin) gt 50n)
let last_out = vecmax(outside * time)
let wake0_us = 0
if last_out > t_rel
  let wake0_us = (last_out - t_rel) * 1e6
end
echo "wake0_us = $&wake0_us"
meas tran i0 avg ipin from=39u to=40u
let i0_na = i0 * 1e9
echo "i0_na = $&i0_na"
.endc
.end
