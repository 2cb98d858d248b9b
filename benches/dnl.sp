emeladder dnl: carries of the analog core with the pin at both ends of its range
.include $ROOT/benches/fixtures.spice
.include $ROOT/benches/core_inputs.spice
.include $ROOT/spice/emeladder_core.spice

Vvdd VDD 0 {vdd}
Vvddd VDDD 0 {vddd}
Xiref IREF 0 iref_source
Vload load_drive 0 0.8
Xload IOUT load_drive 0 pin_load
Xdut VDD VDDD 0 IREF IOUT T1 T2 T3 T4 T5 T6 T7 B0 B1 B2 B3 B4 B5 B6 emeladder_core


.control
* Every operating point starts from zero, and gmin stepping can land in a state
* where the loop does not regulate. Each point's NODE is checked, and a point that
* is not regulated is found again by ramping the supplies (transient op).
op
let supply_now = v(VDD)
let high_now = v(VDDD)
set supply_text = $&supply_now
set high_text = $&high_now

* Loop state lives in the const plot, because every op opens a new plot. Values
* cross over through shell variables, currents as residuals from code x 100 nA.
setplot const
let supply = $supply_text
let high = $high_text
let pin_error_max = 0

* end points first, then the MSB carries and the ladder top carries at thermometer 0 and 7
compose codes values 0 1023 127 128 255 256 383 384 511 512 639 640 767 768 895 896 31 32 63 64 927 928 959 960
foreach side 0 1
  let pin = 0.8 + $side * (supply - 1.6)
  echo "# code residual_from_code_x_100nA" > sweep_{$side}.txt
  let k = 0
  while k < length(codes)
    let code = codes[k]

    * set the switch lines
    let therm = floor(code / 128)
    foreach t 1 2 3 4 5 6 7
      let level = (therm ge $t) * high
      alter vt$t dc = $&level
    end
    foreach b 0 1 2 3 4 5 6
      let level = (floor(code / 2^$b) - 2 * floor(code / 2^($b + 1))) * high
      alter vb$b dc = $&level
    end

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
      alter vload dc = $&drive
      op
      let offset_now = abs(v(xdut.xloop.NODE) - v(xdut.xloop.DUMPBUS))
      if offset_now > 1m
        echo "dnl: NODE not regulated at code $&code, ramping the supplies instead"
        option gminsteps=0 srcsteps=0 noopiter
        op
        option gminsteps=10 srcsteps=10
      end
      let residual_now = (v(load_drive) - v(IOUT)) / 1k - const.code * 100n
      let vout_now = v(IOUT)
      set residual_text = $&residual_now
      set vout_text = $&vout_now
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

    if abs(vout - pin) > pin_error_max
      let pin_error_max = abs(vout - pin)
    end
    echo "pin end $side, code $&code: i = $&current A, v(iout) = $&vout V"
    echo "$&code $&residual" >> sweep_{$side}.txt
    let k = k + 1
  end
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
