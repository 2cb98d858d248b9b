emeladder settling: full-scale and carry steps into 1.5 V through 1 kOhm with 5 pF
.include $ROOT/benches/fixtures.spice
.include $ROOT/benches/settling_stimulus.spice
.include $ROOT/build/logic/emeladder_logic.spice
.include $ROOT/spice/emeladder_core.spice
.include $ROOT/spice/emeladder.spice

Vvdd VDD 0 PWL(0 0 10u {vdd})
Vvddd VDDD 0 PWL(0 0 10u {vddd})
Xiref IREF 0 iref_source
Vload load_drive 0 1.5
Xload IOUT load_drive 0 pin_load
Xdut VDD VDDD 0 IREF IOUT D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 UPDATE RST_N EN emeladder

* EN tied high through 1 kOhm, so it follows VDDD
Ren VDDD EN 1k

* reset until 24 us and the first code at 25 us, after the wake-up that follows
* VDDD's arrival (up to 15 us after the release, datasheet: Power-up, power-down and EN)

* KLU: at slow, Sparse spent 89 s factoring what KLU factors in 1.2 s (design notes)
.option method=gear reltol=1e-4 klu
.save v(IOUT)

.control
tran 10n 66.2u
* write the step for the datasheet plot
set wr_singlescale
set wr_vecnames
wrdata settling_iout.txt v(IOUT)

* UPDATE edges: 0 to 1023, 1023 to 0, 0 to 511 (not timed), 511 to 512, 512 to 511.
* Each final value is the mean of the last microsecond of an 8 us window, more
* than three settling times after its edge.
compose edges values 26.2u 34.2u 50.2u 58.2u
compose kinds values 0 0 1 1
let full_worst = 0
let carry_worst = 0
let k = 0
while k < length(edges)
  let t_edge = edges[k]
  let t_final = t_edge + 7u
  let t_end = t_edge + 8u
  let final = -1
  meas tran final avg v(IOUT) from=$&t_final to=$&t_end
  if final = -1
    echo "settling: no final value after edge $&k"
    quit 1
  end

  * 0.5 LSB of the current is 50 uV across the 1 kOhm; band is negative outside the window
  let inside = (time gt t_edge) * (time lt t_final)
  let band = inside * (abs(v(IOUT) - final) - 50u) - (1 - inside) * 1
  let t_settle = -1
  meas tran t_settle when band=0 fall=last
  if t_settle = -1
    echo "settling: the output never left its band after edge $&k"
    quit 1
  end
  let settle_now = (t_settle - t_edge) * 1e6
  let final_ua = (1.5 - final) / 1k * 1e6
  echo "edge $&k at $&t_edge s: settles in $&settle_now us to $&final_ua uA"
  if kinds[k] = 0
    if settle_now > full_worst
      let full_worst = settle_now
    end
  else
    if settle_now > carry_worst
      let carry_worst = settle_now
    end
  end
  let k = k + 1
end
echo "settle_us = $&full_worst"
echo "carry_settle_us = $&carry_worst"
.endc
.end
