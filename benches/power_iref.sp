emeladder power: power-up into OFF with EN low and IREF late, EN rising, IREF leaving and arriving at code 1023
.include $ROOT/benches/fixtures.spice
.include $ROOT/build/logic/emeladder_logic.spice
.include $ROOT/spice/emeladder_core.spice
.include $ROOT/spice/emeladder.spice

* reference current, absent (1 nA of leakage) until 15 us and from 39 us to 45 us
.subckt iref_late IREF VSS
Iref VSS source PWL(0 1n 15u 1n 16u 10u 39u 10u 40u 1n 45u 1n 46u 10u)
Rsource source VSS 100Meg
Csource source VSS 1p
Rseries source IREF 1k
.ends iref_late

* supplies up together in 5 us
Vvdd VDD 0 PWL(0 0 5u {vdd})
Vvddd VDDD 0 PWL(0 0 5u {vddd})
Xiref IREF 0 iref_late
Xload IOUT load_drive 0 pin_load

* EN low through power-up, high from 25 us
Ven en_drive 0 PWL(0 0 25u 0 25.001u {vddd})
Ren en_drive EN 1k

* reset until 8 us, code 1023 written at 10 us
Vreset reset_drive 0 PWL(0 0 8u 0 8.001u {vddd})
Rreset reset_drive RST_N 1k
Vd d_drive 0 PWL(0 0 9u 0 9.001u {vddd})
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
Vupdate update_drive 0 PWL(0 0 10u 0 10.001u {vddd} 10.5u {vddd} 10.501u 0)
Rupdate update_drive UPDATE 1k

* pin at 0.8 V with code 1023 flowing
Vload load_drive 0 0.9023

Xdut VDD VDDD 0 IREF IOUT D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 UPDATE RST_N EN emeladder

* gmin at 1e-10 S, which adds at most 0.3 nA a junction: with the default the run stopped
* with timestep too small at 1.6 us at slow, VDD at 0.95 V with no reference current
* KLU: at slow, Sparse spent 89 s factoring what KLU factors in 1.2 s (design notes)
.option method=gear reltol=1e-4 gmin=1e-10 klu
.save v(IOUT) v(load_drive) v(IREF)

.control
tran 10n 58u
let ipin = (v(load_drive) - v(IOUT)) / 1k
meas tran iref_peak max v(IREF) from=5u to=58u
echo "iref_peak_v = $&iref_peak"

* sourcing at each event, averaged over 1 us
compose ev_from values 15u 25u 39u 45u
compose ev_to values 25u 38u 45u 58u
let src = ev_from * 0
let k = 0
while k < 4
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
let src_held = src[0]
let src_en = src[1]
let src_gone = src[2]
let src_back = src[3]
echo "src_iref_held_na = $&src_held"
echo "src_en_rise_na = $&src_en"
echo "src_iref_gone_na = $&src_gone"
echo "src_iref_back_na = $&src_back"
let src_na = vecmax(src)
echo "sourcing_na = $&src_na"

* wake from power-up into OFF: EN rising to code 1023 within 0.5 LSB
meas tran i_fs avg ipin from=37u to=38u
let i_fs_ua = i_fs * 1e6
echo "fs_ua = $&i_fs_ua"
let outside = (time gt 25u) * (time lt 38u) * (abs(ipin - i_fs) gt 50n)
let last_out = vecmax(outside * time)
let wake_us = (last_out - 25u) * 1e6
echo "wake_us = $&wake_us"

* wake after IREF returns at 45 us
meas tran i_back avg ipin from=57u to=58u
let outside = (time gt 45u) * (abs(ipin - i_back) gt 50n)
let last_out = vecmax(outside * time)
let wake_iref_us = (last_out - 45u) * 1e6
echo "wake_iref_us = $&wake_iref_us"
.endc
.end
