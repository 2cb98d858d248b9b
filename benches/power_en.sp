emeladder power: EN low and high at code 1023 with the supplies and IREF up
.include $ROOT/benches/fixtures.spice
.include $ROOT/build/logic/emeladder_logic.spice
.include $ROOT/spice/emeladder_core.spice
.include $ROOT/spice/emeladder.spice

* supplies up together in 5 us, IREF on throughout
Vvdd VDD 0 PWL(0 0 5u {vdd})
Vvddd VDDD 0 PWL(0 0 5u {vddd})
Xiref IREF 0 iref_source
Xload IOUT load_drive 0 pin_load

* EN follows VDDD, low from 14 us to 30 us
Ven en_drive 0 PWL(0 0 5u {vddd} 14u {vddd} 14.001u 0 30u 0 30.001u {vddd})
Ren en_drive EN 1k

* reset until 6 us, code 1023 written at 7 us
Vreset reset_drive 0 PWL(0 0 6u 0 6.001u {vddd})
Rreset reset_drive RST_N 1k
Vd d_drive 0 PWL(0 0 6.5u 0 6.501u {vddd})
Rd0 d_drive D0 1k
Rd1 d_drive D1 1k
Rd2 d_drive D2 1k
Rd3 d_drive D3 1k
Rd4 d_drive D4 1k
Rd5 d_drive D5 1k
Rd6 d_drive D6 1k
Rd7 d_drive D7 1k
Rd8 d_drive D8 1k
Rd9 d_drive D9 1k
Vupdate update_drive 0 PWL(0 0 7u 0 7.001u {vddd} 7.5u {vddd} 7.501u 0)
Rupdate update_drive UPDATE 1k

* pin at 0.8 V with code 1023 flowing, at VDD - 0.8 V from 22 us to 28 us in OFF
Vload load_drive 0 PWL(0 0.8 7u 0.8 7.001u 0.9023 22u 0.9023 22.5u {vdd - 0.8} 28u {vdd - 0.8} 28.5u 0.9023)

Xdut VDD VDDD 0 IREF IOUT D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 UPDATE RST_N EN emeladder

* KLU: at slow, Sparse spent 89 s factoring what KLU factors in 1.2 s (design notes)
.option method=gear reltol=1e-4 klu
.save v(IOUT) v(load_drive) v(IREF) i(Vvdd) v(EN) v(VDDD)

.control
tran 10n 42u
let ipin = (v(load_drive) - v(IOUT)) / 1k
meas tran i_on avg ipin from=13u to=14u
let fs_ua = i_on * 1e6
echo "fs_ua = $&fs_ua"

* standby current and leakage in OFF at both pin ends
meas tran idd_off avg i(Vvdd) from=18u to=22u
let standby_ua = -idd_off * 1e6
echo "standby_ua = $&standby_ua"
meas tran leak_low avg ipin from=19u to=22u
meas tran leak_high avg ipin from=25u to=28u
let leak_low_na = leak_low * 1e9
let leak_high_na = leak_high * 1e9
echo "leak_low_na = $&leak_low_na"
echo "leak_high_na = $&leak_high_na"
let leak_na = abs(leak_low_na)
if abs(leak_high_na) > leak_na
  let leak_na = abs(leak_high_na)
end
echo "leak_na = $&leak_na"
meas tran iref_peak max v(IREF) from=5u to=42u
echo "iref_peak_v = $&iref_peak"

* sourcing after EN falls and after it rises, averaged over 1 us
compose ev_from values 14u 30u
compose ev_to values 22u 42u
let src = ev_from * 0
let k = 0
while k < 2
  let worst = 0
  let ta = ev_from[k]
  let t_hi = ev_to[k]
  while ta + 1u <= t_hi
    let tb = ta + 1u
    meas tran wa avg ipin from=$&ta to=$&tb
    if wa < worst
      let worst = wa
    end
    let ta = ta + 0.1u
  end
  let src[k] = -worst * 1e9
  let k = k + 1
end
let src_fall = src[0]
let src_rise = src[1]
echo "src_en_fall_na = $&src_fall"
echo "src_en_rise_na = $&src_rise"
let sourcing_na = vecmax(src)
echo "sourcing_na = $&sourcing_na"

* EN high again: back to code 1023 within 0.5 LSB of its value before EN fell
let outside = (time gt 30u) * (abs(ipin - i_on) gt 50n)
let last_out = vecmax(outside * time)
let wake_en_us = (last_out - 30u) * 1e6
echo "wake_en_us = $&wake_en_us"

* the sequence for the datasheet's plot
set wr_singlescale
set wr_vecnames
wrdata power_en_wave.txt v(EN) v(VDDD) v(IOUT) v(load_drive)
.endc
.end
