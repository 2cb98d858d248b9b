emeladder settling: full-scale steps into 1.5 V through 1 kOhm with 5 pF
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
Xdut VDD VDDD 0 IREF IOUT D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 UPDATE RST_N emeladder

.option method=gear reltol=1e-4
.save v(IOUT)

.control
tran 2n 28u

* 0.5 LSB of the current is 50 uV across the 1 kOhm
let worst = 0
foreach edge 18.2u 23.2u
  let t_edge = $edge
  let t_final = t_edge + 4.3u
  let t_end = t_final + 0.5u
  let final = -1
  meas tran final avg v(IOUT) from=$&t_final to=$&t_end
  if final = -1
    echo "settling: no final value after the edge at $edge"
    quit 1
  end
  * band is held negative outside this edge's window
  let inside = (time gt t_edge) * (time lt t_final)
  let band = inside * (abs(v(IOUT) - final) - 50u) - (1 - inside) * 1
  let t_settle = -1
  meas tran t_settle when band=0 fall=last
  if t_settle = -1
    echo "settling: the output never left its band after the edge at $edge"
    quit 1
  end
  let settle_us = (t_settle - t_edge) * 1e6
  echo "settle after $edge: $&settle_us us"
  if settle_us > worst
    let worst = settle_us
  end
end
echo "settle_us = $&worst"
.endc
.end
