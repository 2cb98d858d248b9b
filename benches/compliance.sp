emeladder compliance: full scale as the pin moves across its range
.include $ROOT/benches/fixtures.spice
.include $ROOT/benches/code_inputs.spice
.include $ROOT/spice/emeladder_core.spice

Vvdd VDD 0 {vdd}
Vvddd VDDD 0 {vddd}
Xiref IREF 0 iref_source
Xdut VDD VDDD 0 IREF IOUT T1 T2 T3 T4 T5 T6 T7 B0 B1 B2 B3 B4 B5 B6 VDDD emeladder_core

* load source placed so that the pin sits at v(pin_target) for the current in v(expected)
Vpin pin_target 0 0.8
Vexpected expected 0 0
Bload load_drive 0 V = v(pin_target) + v(expected) * 1k
Xload IOUT load_drive 0 pin_load
.param pin=0.8

.include $ROOT/build/bench/core_nodesets.spice

* pivrel 1e-2: at slow, with Sparse's default 1e-3, the zero-scale point found no operating
* point at reltol 1e-5 from its own start point in any fallback (design notes)
.option reltol=1e-5 pivrel=1e-2

.control
* Find the start point at code 0 from the core's typical start point. It only
* seeds the nodesets, so a fallback there is printed but not judged.
echo "compliance: start point, pin end 0"
* Solve the start point at reltol 1e-4: at slow the core found no operating point at
* 1e-5 from the typical start point in any stepping. Every measured point after the
* reset below is solved at 1e-5 again, from this one's nodesets.
option reltol=1e-4
op
let supply_now = v(VDD)
let high_end = supply_now - 0.8
set high_end_text = $&high_end
.endc
.include $ROOT/build/bench/core_nodesets_low.spice
.control

* Loop state lives in the const plot, because every analysis opens a new plot.
setplot const
let latch_errors = 0
let offset_max = 0

* zero scale at the low end, for the LSB, from the nodesets
reset
echo "compliance: point zero scale"
op
let zero_now = (v(load_drive) - v(IOUT)) / 1k
set zero_text = $&zero_now
let pin_now = abs(v(IOUT) - v(pin_target))
set zero_pin_text = $&pin_now

* every latch must hold its own switch line, and NODE must sit at DUMPBUS
let wrong = (v(xdut.xloop.xsteer1.gon) gt v(VDD) / 2) ne (v(T1) gt v(VDDD) / 2)
let wrong = wrong + ((v(xdut.xloop.xsteer2.gon) gt v(VDD) / 2) ne (v(T2) gt v(VDDD) / 2))
let wrong = wrong + ((v(xdut.xloop.xsteer3.gon) gt v(VDD) / 2) ne (v(T3) gt v(VDDD) / 2))
let wrong = wrong + ((v(xdut.xloop.xsteer4.gon) gt v(VDD) / 2) ne (v(T4) gt v(VDDD) / 2))
let wrong = wrong + ((v(xdut.xloop.xsteer5.gon) gt v(VDD) / 2) ne (v(T5) gt v(VDDD) / 2))
let wrong = wrong + ((v(xdut.xloop.xsteer6.gon) gt v(VDD) / 2) ne (v(T6) gt v(VDDD) / 2))
let wrong = wrong + ((v(xdut.xloop.xsteer7.gon) gt v(VDD) / 2) ne (v(T7) gt v(VDDD) / 2))
let wrong = wrong + ((v(xdut.xloop.xleg0.gon) gt v(VDD) / 2) ne (v(B0) gt v(VDDD) / 2))
let wrong = wrong + ((v(xdut.xloop.xleg1.gon) gt v(VDD) / 2) ne (v(B1) gt v(VDDD) / 2))
let wrong = wrong + ((v(xdut.xloop.xleg2.gon) gt v(VDD) / 2) ne (v(B2) gt v(VDDD) / 2))
let wrong = wrong + ((v(xdut.xloop.xleg3.gon) gt v(VDD) / 2) ne (v(B3) gt v(VDDD) / 2))
let wrong = wrong + ((v(xdut.xloop.xleg4.gon) gt v(VDD) / 2) ne (v(B4) gt v(VDDD) / 2))
let wrong = wrong + ((v(xdut.xloop.xleg5.gon) gt v(VDD) / 2) ne (v(B5) gt v(VDDD) / 2))
let wrong = wrong + ((v(xdut.xloop.xleg6.gon) gt v(VDD) / 2) ne (v(B6) gt v(VDDD) / 2))
let wrong_count = mean(wrong) * length(wrong)
let offset_now = vecmax(abs(v(xdut.xloop.node) - v(xdut.xloop.dumpbus)))
set wrong_text = $&wrong_count
set offset_text = $&offset_now
setplot const
let latch_errors = latch_errors + $wrong_text
if $offset_text gt offset_max
  let offset_max = $offset_text
end
echo "compliance: zero scale, latch errors $wrong_text, NODE off DUMPBUS by $offset_text V"

* every switch line on
foreach line t1 t2 t3 t4 t5 t6 t7 b0 b1 b2 b3 b4 b5 b6
  alterparam $line=1
end
reset

* Sweep the pin twice, the second time with the measured full scale. Both
* sweeps are read, so both are checked at every point.
alter vexpected dc = 102.3u
foreach sweep 1 2
  echo "compliance: point full scale, sweep $sweep"
  dc vpin 0.8 $high_end_text 0.05
  let full = (v(load_drive) - v(IOUT)) / 1k
  let wrong = (v(xdut.xloop.xsteer1.gon) gt v(VDD) / 2) ne (v(T1) gt v(VDDD) / 2)
  let wrong = wrong + ((v(xdut.xloop.xsteer2.gon) gt v(VDD) / 2) ne (v(T2) gt v(VDDD) / 2))
  let wrong = wrong + ((v(xdut.xloop.xsteer3.gon) gt v(VDD) / 2) ne (v(T3) gt v(VDDD) / 2))
  let wrong = wrong + ((v(xdut.xloop.xsteer4.gon) gt v(VDD) / 2) ne (v(T4) gt v(VDDD) / 2))
  let wrong = wrong + ((v(xdut.xloop.xsteer5.gon) gt v(VDD) / 2) ne (v(T5) gt v(VDDD) / 2))
  let wrong = wrong + ((v(xdut.xloop.xsteer6.gon) gt v(VDD) / 2) ne (v(T6) gt v(VDDD) / 2))
  let wrong = wrong + ((v(xdut.xloop.xsteer7.gon) gt v(VDD) / 2) ne (v(T7) gt v(VDDD) / 2))
  let wrong = wrong + ((v(xdut.xloop.xleg0.gon) gt v(VDD) / 2) ne (v(B0) gt v(VDDD) / 2))
  let wrong = wrong + ((v(xdut.xloop.xleg1.gon) gt v(VDD) / 2) ne (v(B1) gt v(VDDD) / 2))
  let wrong = wrong + ((v(xdut.xloop.xleg2.gon) gt v(VDD) / 2) ne (v(B2) gt v(VDDD) / 2))
  let wrong = wrong + ((v(xdut.xloop.xleg3.gon) gt v(VDD) / 2) ne (v(B3) gt v(VDDD) / 2))
  let wrong = wrong + ((v(xdut.xloop.xleg4.gon) gt v(VDD) / 2) ne (v(B4) gt v(VDDD) / 2))
  let wrong = wrong + ((v(xdut.xloop.xleg5.gon) gt v(VDD) / 2) ne (v(B5) gt v(VDDD) / 2))
  let wrong = wrong + ((v(xdut.xloop.xleg6.gon) gt v(VDD) / 2) ne (v(B6) gt v(VDDD) / 2))
  let wrong_count = mean(wrong) * length(wrong)
  let offset_now = vecmax(abs(v(xdut.xloop.node) - v(xdut.xloop.dumpbus)))
  let points = length(full)
  let full_first = full[0]
  set wrong_text = $&wrong_count
  set offset_text = $&offset_now
  set points_text = $&points
  set full_text = $&full_first
  set sweep_plot = $curplot
  setplot const
  let latch_errors = latch_errors + $wrong_text
  if $offset_text gt offset_max
    let offset_max = $offset_text
  end
  echo "compliance: sweep $sweep, $points_text points, latch errors $wrong_text, NODE off DUMPBUS by up to $offset_text V"
  alter vexpected dc = $full_text
end

* judge the second sweep and write its curve for the datasheet plot
setplot $sweep_plot
set wr_singlescale
set wr_vecnames
wrdata compliance_full.txt v(IOUT) full
let pin_error = vecmax(abs(v(IOUT) - v(pin_target)))
let lsb = (full[0] - $zero_text) / 1023
let change = (vecmax(full) - vecmin(full)) / lsb
print full
set pin_text = $&pin_error
set change_text = $&change
setplot const
let pin_error_mv = 1000 * $pin_text
if $zero_pin_text * 1000 gt pin_error_mv
  let pin_error_mv = $zero_pin_text * 1000
end

echo "latch_errors = $&latch_errors"
echo "compliance: done"
if latch_errors gt 0
  echo "compliance: a latch did not hold its switch line"
  quit 1
end
if offset_max gt 1e-3
  echo "compliance: NODE was not regulated at DUMPBUS"
  quit 1
end
echo "pin_error_mv = $&pin_error_mv"
if pin_error_mv gt 2
  echo "compliance: the pin was more than 2 mV off its place"
  quit 1
end
echo "fs_change_lsb = $change_text"
.endc
.end
