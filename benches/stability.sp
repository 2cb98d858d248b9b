emeladder stability: regulated-cascode loop gain, broken at the op-amp output
.include $ROOT/benches/fixtures.spice
.include $ROOT/benches/code_inputs.spice
.include $ROOT/spice/emeladder_core.spice

Vvdd VDD 0 {vdd}
Vvddd VDDD 0 {vddd}
Xiref IREF 0 iref_source
.param pin=0.8 drive=0.8
Vload load_drive 0 {drive}
Xload IOUT load_drive 0 pin_load
Xdut VDD VDDD 0 IREF IOUT T1 T2 T3 T4 T5 T6 T7 B0 B1 B2 B3 B4 B5 B6 OPOUT GATE emeladder_loop

* double injection at the break (voltage in series, current into the op-amp side)
Vprobe GATE OPOUT dc 0 ac 0
Iprobe 0 OPOUT dc 0 ac 0


.include $ROOT/build/bench/loop_nodesets.spice

.control
* Find the start point of each pin end at ladder code 0. Every later point starts
* from its nodesets: the latches from the code, every other net from its start point.
op
let supply_now = v(VDD)
set supply_text = $&supply_now
.endc
.include $ROOT/build/bench/loop_nodesets_low.spice
* seed the high end's start point with the low end's
.include $ROOT/build/bench/loop_nodesets_high.spice
.control
let high_end = $supply_text - 0.8
alterparam side=1
alterparam pin=$&high_end
alterparam drive=$&high_end
reset
op
.endc
.include $ROOT/build/bench/loop_nodesets_high.spice

.control
* Loop state lives in the const plot, because every analysis opens a new plot.
setplot const
let supply = $supply_text
let worst = 180

* ladder codes 0, 1, 43 and 127 with the pin at each end
foreach side 0 1
  let pin = 0.8 + $side * (supply - 1.6)
  foreach code 0 1 43 127
    foreach b 0 1 2 3 4 5 6
      let level = floor($code / 2^$b) - 2 * floor($code / 2^($b + 1))
      alterparam b$b=$&level
    end
    let drive = pin + $code * 100n * 1k
    alterparam side=$side
    alterparam pin=$&pin
    alterparam drive=$&drive
    reset

    * voltage injection, then current injection
    alter vprobe ac = 1
    alter iprobe ac = 0
    ac dec 20 1k 1g
    let vx = v(OPOUT)
    let vy = v(GATE)
    set first = $curplot
    alter vprobe ac = 0
    alter iprobe ac = 1
    ac dec 20 1k 1g
    let iv = i(vprobe)

    * Tian's loop gain from both runs
    let tv = -{$first}.vx / {$first}.vy
    let ti = -(1 + iv) / iv
    let loop = (tv * ti - 1) / (tv + ti + 2)
    let loop_db = db(loop)
    let loop_phase = 180 / pi * cph(loop)

    * write code 0 at the low end for the datasheet plot
    if $side = 0
      if $code = 0
        set wr_singlescale
        set wr_vecnames
        wrdata loop_code0_low.txt loop_db loop_phase
      end
    end

    let crossover = -1
    meas ac crossover when loop_db=0 fall=1
    let phase_at = 0
    meas ac phase_at find loop_phase at=$&crossover
    set crossover_text = $&crossover
    set phase_text = $&phase_at
    setplot const
    if $crossover_text < 0
      echo "stability: no crossover at code $code, pin end $side"
      quit 1
    end
    let margin = 180 + $phase_text
    let crossover_mhz = $crossover_text / 1e6
    echo "pin end $side, ladder code $code: crossover $&crossover_mhz MHz, margin $&margin deg"
    if margin < worst
      let worst = margin
    end
  end
end
echo "pm_deg = $&worst"
.endc
.end
