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
Xdut VDD VDDD 0 IREF IOUT T1 T2 T3 T4 T5 T6 T7 B0 B1 B2 B3 B4 B5 B6 OPOUT GATE VDDD emeladder_loop

* double injection at the break (voltage in series, current into the op-amp side)
Vprobe GATE OPOUT dc 0 ac 0
Iprobe 0 OPOUT dc 0 ac 0


.include $ROOT/build/bench/loop_nodesets.spice

.control
* Find the start point of each pin end at ladder code 0. Every later point starts
* from its nodesets: the latches from the code, every other net from its start
* point. The start points only seed the nodesets, so a fallback there is printed
* but not judged.
echo "stability: start point, pin end 0"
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
echo "stability: start point, pin end 1"
op
.endc
.include $ROOT/build/bench/loop_nodesets_high.spice

.control
* Loop state lives in the const plot, because every analysis opens a new plot.
setplot const
let supply = $supply_text
let worst = 1000
let latch_errors = 0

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

    * check the operating point, which each injection below solves again from the same nodesets
    echo "stability: point pin end $side, ladder code $code, operating point"
    op
    let wrong = (v(xdut.xsteer1.gon) gt v(VDD) / 2) ne (v(T1) gt v(VDDD) / 2)
    let wrong = wrong + ((v(xdut.xsteer2.gon) gt v(VDD) / 2) ne (v(T2) gt v(VDDD) / 2))
    let wrong = wrong + ((v(xdut.xsteer3.gon) gt v(VDD) / 2) ne (v(T3) gt v(VDDD) / 2))
    let wrong = wrong + ((v(xdut.xsteer4.gon) gt v(VDD) / 2) ne (v(T4) gt v(VDDD) / 2))
    let wrong = wrong + ((v(xdut.xsteer5.gon) gt v(VDD) / 2) ne (v(T5) gt v(VDDD) / 2))
    let wrong = wrong + ((v(xdut.xsteer6.gon) gt v(VDD) / 2) ne (v(T6) gt v(VDDD) / 2))
    let wrong = wrong + ((v(xdut.xsteer7.gon) gt v(VDD) / 2) ne (v(T7) gt v(VDDD) / 2))
    let wrong = wrong + ((v(xdut.xleg0.gon) gt v(VDD) / 2) ne (v(B0) gt v(VDDD) / 2))
    let wrong = wrong + ((v(xdut.xleg1.gon) gt v(VDD) / 2) ne (v(B1) gt v(VDDD) / 2))
    let wrong = wrong + ((v(xdut.xleg2.gon) gt v(VDD) / 2) ne (v(B2) gt v(VDDD) / 2))
    let wrong = wrong + ((v(xdut.xleg3.gon) gt v(VDD) / 2) ne (v(B3) gt v(VDDD) / 2))
    let wrong = wrong + ((v(xdut.xleg4.gon) gt v(VDD) / 2) ne (v(B4) gt v(VDDD) / 2))
    let wrong = wrong + ((v(xdut.xleg5.gon) gt v(VDD) / 2) ne (v(B5) gt v(VDDD) / 2))
    let wrong = wrong + ((v(xdut.xleg6.gon) gt v(VDD) / 2) ne (v(B6) gt v(VDDD) / 2))
    let offset_now = abs(v(xdut.node) - v(xdut.dumpbus))
    set wrong_text = $&wrong
    set offset_text = $&offset_now
    setplot const
    let latch_errors = latch_errors + $wrong_text
    echo "stability: pin end $side, ladder code $code, latch errors $wrong_text, NODE off DUMPBUS by $offset_text V"
    if $offset_text gt 1e-3
      echo "stability: NODE is not regulated at ladder code $code, pin end $side"
      quit 1
    end

    * voltage injection, then current injection
    alter vprobe ac = 1
    alter iprobe ac = 0
    echo "stability: point pin end $side, ladder code $code, voltage injection"
    ac dec 20 1k 1g
    let vx = v(OPOUT)
    let vy = v(GATE)
    set first = $curplot
    alter vprobe ac = 0
    alter iprobe ac = 1
    echo "stability: point pin end $side, ladder code $code, current injection"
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

    * Judge every 0 dB crossing, each interpolated linearly in frequency. At
    * slow the gain hovers near 0 dB from 1 MHz to 5 MHz, so the first one
    * need not be the worst.
    let count = length(loop_db)
    let first_db = loop_db[0]
    let last = loop_db[count - 1]
    set start_text = $&first_db
    set last_text = $&last
    let freq = real(frequency)
    let crossings = 0
    let code_worst = 1000
    let index = 1
    while index lt count
      let before = loop_db[index - 1]
      let after = loop_db[index]
      if (before gt 0) ne (after gt 0)
        let share = before / (before - after)
        let where = freq[index - 1] + share * (freq[index] - freq[index - 1])
        let phase = loop_phase[index - 1] + share * (loop_phase[index] - loop_phase[index - 1])
        let margin = 180 + phase
        let margin = margin - 360 * floor((margin + 180) / 360)
        let where_mhz = where / 1e6
        let crossings = crossings + 1
        if before gt 0
          set direction = falling
        else
          set direction = rising
        end
        echo "pin end $side, ladder code $code: crossover $&where_mhz MHz, margin $&margin deg, $direction"
        if margin lt code_worst
          let code_worst = margin
        end
      end
      let index = index + 1
    end
    set crossings_text = $&crossings
    set code_worst_text = $&code_worst
    setplot const

    * a loop without gain at 1 kHz, or with gain left at 1 GHz, can't be judged
    if $start_text le 0
      echo "stability: no loop gain at 1 kHz at ladder code $code, pin end $side"
      quit 1
    end
    if $last_text ge 0
      echo "stability: loop gain still at or above 0 dB at 1 GHz at ladder code $code, pin end $side"
      quit 1
    end
    echo "stability: pin end $side, ladder code $code: 0 dB crossings $crossings_text, worst margin $code_worst_text deg"
    if $code_worst_text lt worst
      let worst = $code_worst_text
    end
  end
end
echo "latch_errors = $&latch_errors"
echo "stability: done"
if latch_errors gt 0
  echo "stability: a latch did not hold its switch line"
  quit 1
end
echo "pm_deg = $&worst"
.endc
.end
