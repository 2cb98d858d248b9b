emeladder dnl: carries of the analog core with the pin at both ends of its range
.include $ROOT/benches/fixtures.spice
.include $ROOT/benches/code_inputs.spice
.include $ROOT/spice/emeladder_core.spice

Vvdd VDD 0 {vdd}
Vvddd VDDD 0 {vddd}
Xiref IREF 0 iref_source
.param pin=0.8 drive=0.8
Vload load_drive 0 {drive}
Xload IOUT load_drive 0 pin_load
Xdut VDD VDDD 0 IREF IOUT T1 T2 T3 T4 T5 T6 T7 B0 B1 B2 B3 B4 B5 B6 VDDD emeladder_core

.include $ROOT/build/bench/core_nodesets.spice

.control
* Find the start point of each pin end at code 0 from the core's typical start
* point. Every later point starts from its nodesets: the latches from the code,
* every other net from the start point of its pin end. The start points only
* seed the nodesets, so a fallback there is printed, and one at any later point
* fails the run.
echo "dnl: start point, pin end 0"
op
let supply_now = v(VDD)
set supply_text = $&supply_now

* A mismatch sample is told from a corner run by the op-amp pair's drawn
* threshold shift, which is exactly 0 without mismatch.
let drawn = abs(@n.xdut.xloop.xamp.xm1.nsg13_hv_pmos[delvto]) + abs(@n.xdut.xloop.xamp.xm2.nsg13_hv_pmos[delvto])
set drawn_text = $&drawn

* A corner run reads every carry at both pin ends. A mismatch sample reads the
* MSB and ladder carries at the high end alone, which at tt without mismatch
* gave the larger carry DNL (+0.0274 LSB against +0.0172 LSB at each MSB carry,
* the top carries equal within 0.0001 LSB). Mismatch moves both ends alike, so a
* draw of the other sign reads up to 0.010 LSB more at the low end, 1 % of the
* row's limit. I(0) differs by 1.7 nA between the ends (2.75 nA high, 1.06 nA
* low), 3 % of its limit, so code 0 is read at both ends. Each point with its
* reset takes 2.5 s to 3.5 s, and a sample drops from 52 points to 28.
if drawn gt 0
  echo "dnl: mismatch sample, code 0 at pin ends 0 1, carries at pin ends 1, ladder carries 32 64 928 960"
else
  echo "dnl: corner run, code 0 at pin ends 0 1, carries at pin ends 0 1, ladder carries 32 64 928 960"
end
.endc
.include $ROOT/build/bench/core_nodesets_low.spice
* Seed the high end's start point with the low end's, then move the pin there in
* four steps, each seeded with the last: in mismatch samples a single step from
* 0.8 V failed every fallback (design notes, start point at the high pin end).
.include $ROOT/build/bench/core_nodesets_high.spice
.control
let step_pin = 0.8 + ($supply_text - 1.6) * 1 / 4
alterparam side=1
alterparam pin=$&step_pin
alterparam drive=$&step_pin
reset
echo "dnl: start point, pin end 1, step 1 of 4"
op
.endc
.include $ROOT/build/bench/core_nodesets_high.spice
.control
let step_pin = 0.8 + ($supply_text - 1.6) * 2 / 4
alterparam side=1
alterparam pin=$&step_pin
alterparam drive=$&step_pin
reset
echo "dnl: start point, pin end 1, step 2 of 4"
op
.endc
.include $ROOT/build/bench/core_nodesets_high.spice
.control
let step_pin = 0.8 + ($supply_text - 1.6) * 3 / 4
alterparam side=1
alterparam pin=$&step_pin
alterparam drive=$&step_pin
reset
echo "dnl: start point, pin end 1, step 3 of 4"
op
.endc
.include $ROOT/build/bench/core_nodesets_high.spice
.control
let high_end = $supply_text - 0.8
alterparam side=1
alterparam pin=$&high_end
alterparam drive=$&high_end
reset
echo "dnl: start point, pin end 1"
op
.endc
.include $ROOT/build/bench/core_nodesets_high.spice

.control
* Loop state lives in the const plot, because every op opens a new plot.
setplot const
let supply = $supply_text
let pin_error_max = 0
let latch_errors = 0
let rc_vds_min = 10
let top_x_max = 0

foreach side 0 1
  * end points first, then the ladder carries at thermometer 0, each MSB
  * carry, and the ladder carries at thermometer 7
  if $drawn_text gt 0
    if $side = 0
      compose codes values 0
    else
      compose codes values 0 1023 31 32 63 64 127 128 255 256 383 384 511 512 639 640 767 768 895 896 927 928 959 960
    end
  else
    compose codes values 0 1023 31 32 63 64 127 128 255 256 383 384 511 512 639 640 767 768 895 896 927 928 959 960
  end
  let pin = 0.8 + $side * (supply - 1.6)
  echo "# code residual_from_code_x_100nA" > sweep_{$side}.txt
  let k = 0
  while k < length(codes)
    * a vector of one code reads as a scalar, which can't be indexed
    if length(codes) gt 1
      let code = codes[k]
    else
      let code = codes
    end

    * set the switch lines, and the latch nodesets with them (reset applies them)
    let therm = floor(code / 128)
    foreach t 1 2 3 4 5 6 7
      let level = therm ge $t
      alterparam t$t=$&level
    end
    foreach b 0 1 2 3 4 5 6
      let level = floor(code / 2^$b) - 2 * floor(code / 2^($b + 1))
      alterparam b$b=$&level
    end
    alterparam pin=$&pin
    alterparam side=$side
    reset

    * place the pin from the end points, which are placed twice
    if k < 2
      let drive = pin + code * 100n * 1k
      let passes = 2
    else
      let drive = pin + (zero + code * lsb) * 1k
      let passes = 1
    end
    let pass = 0
    while pass < passes
      alter vload dc=$&drive
      echo "dnl: point side $side code $&code pass $&pass"
      op
      let residual_now = (v(load_drive) - v(IOUT)) / 1k - const.code * 100n
      let vout_now = v(IOUT)
      let offset_now = abs(v(xdut.xloop.node) - v(xdut.xloop.dumpbus))
      let vds_now = v(IOUT) - v(xdut.xloop.node)

      * the ladder feed's drains against every thermometer branch's unit drains
      let top_x_now = 0
      foreach branch 1 2 3 4 5 6 7
        let gap = abs(v(xdut.xloop.feed) - v(xdut.xloop.xarray.x$branch))
        if gap gt top_x_now
          let top_x_now = gap
        end
      end

      * every latch must hold its own switch line
      let wrong_now = 0
      let wrong_now = wrong_now + ((v(xdut.xloop.xsteer1.gon) gt v(VDD) / 2) ne (v(T1) gt v(VDDD) / 2))
      let wrong_now = wrong_now + ((v(xdut.xloop.xsteer2.gon) gt v(VDD) / 2) ne (v(T2) gt v(VDDD) / 2))
      let wrong_now = wrong_now + ((v(xdut.xloop.xsteer3.gon) gt v(VDD) / 2) ne (v(T3) gt v(VDDD) / 2))
      let wrong_now = wrong_now + ((v(xdut.xloop.xsteer4.gon) gt v(VDD) / 2) ne (v(T4) gt v(VDDD) / 2))
      let wrong_now = wrong_now + ((v(xdut.xloop.xsteer5.gon) gt v(VDD) / 2) ne (v(T5) gt v(VDDD) / 2))
      let wrong_now = wrong_now + ((v(xdut.xloop.xsteer6.gon) gt v(VDD) / 2) ne (v(T6) gt v(VDDD) / 2))
      let wrong_now = wrong_now + ((v(xdut.xloop.xsteer7.gon) gt v(VDD) / 2) ne (v(T7) gt v(VDDD) / 2))
      let wrong_now = wrong_now + ((v(xdut.xloop.xleg0.gon) gt v(VDD) / 2) ne (v(B0) gt v(VDDD) / 2))
      let wrong_now = wrong_now + ((v(xdut.xloop.xleg1.gon) gt v(VDD) / 2) ne (v(B1) gt v(VDDD) / 2))
      let wrong_now = wrong_now + ((v(xdut.xloop.xleg2.gon) gt v(VDD) / 2) ne (v(B2) gt v(VDDD) / 2))
      let wrong_now = wrong_now + ((v(xdut.xloop.xleg3.gon) gt v(VDD) / 2) ne (v(B3) gt v(VDDD) / 2))
      let wrong_now = wrong_now + ((v(xdut.xloop.xleg4.gon) gt v(VDD) / 2) ne (v(B4) gt v(VDDD) / 2))
      let wrong_now = wrong_now + ((v(xdut.xloop.xleg5.gon) gt v(VDD) / 2) ne (v(B5) gt v(VDDD) / 2))
      let wrong_now = wrong_now + ((v(xdut.xloop.xleg6.gon) gt v(VDD) / 2) ne (v(B6) gt v(VDDD) / 2))
      set residual_text = $&residual_now
      set vout_text = $&vout_now
      set offset_text = $&offset_now
      set vds_text = $&vds_now
      set top_x_text = $&top_x_now
      set wrong_text = $&wrong_now
      setplot const
      let residual = $residual_text
      let vout = $vout_text
      let current = code * 100n + residual
      let drive = pin + current * 1k
      let pass = pass + 1
    end
    if k = 0
      let zero = current
    end
    if k = 1
      let lsb = (current - zero) / 1023
    end

    * refuse a point whose loop or latches do not hold the code
    if $offset_text > 1e-3
      echo "dnl: NODE is not regulated at code $&code, pin end $side"
      quit 1
    end
    let latch_errors = latch_errors + $wrong_text
    if abs(vout - pin) > pin_error_max
      let pin_error_max = abs(vout - pin)
    end
    if $side = 0
      if $vds_text < rc_vds_min
        let rc_vds_min = $vds_text
      end
      if $top_x_text gt top_x_max
        let top_x_max = $top_x_text
      end
    end
    echo "pin end $side, code $&code: i = $&current A, v(iout) = $&vout V, latch errors $wrong_text"
    echo "$&code $&residual" >> sweep_{$side}.txt
    let k = k + 1
  end
end
echo "dnl: done"

* report the operating margins of the ladder path at the pin's low end
if $drawn_text gt 0
  echo "dnl: a sample reads only code 0 at the low end, so the ladder path's margins are left to the corner runs"
else
  let top_x_mv = top_x_max * 1000
  echo "rc_vds_min_v = $&rc_vds_min"
  echo "top_minus_x_mv = $&top_x_mv"
end
echo "latch_errors = $&latch_errors"
if latch_errors > 0
  echo "dnl: a latch did not hold its switch line"
  quit 1
end

* refuse a run whose pin left its place
let pin_error_mv = pin_error_max * 1000
echo "pin_error_mv = $&pin_error_mv"
if pin_error_mv > 2
  echo "dnl: the pin was more than 2 mV off its range end"
  quit 1
end
.endc
.end
