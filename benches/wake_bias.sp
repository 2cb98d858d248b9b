bias_mirror wake-up: VBC settling after power-down releases
.include $ROOT/benches/fixtures.spice

Vvdd VDD 0 {vdd}
Xiref IREF 0 iref_source

* power-down until 5 us, then released with 1 ns edges
Voff OFF_B 0 PWL(0 {vdd} 5u {vdd} 5.001u 0)
Vok OK_B 0 PWL(0 0 5u 0 5.001u {vdd})

Xdut VDD 0 IREF VBN VBC VBP XR VCS OFF_B OK_B bias_mirror

* Gate loads of the other cells, estimated as W x L x Cox with the hv gate oxide of 7.4 nm
* (4.67 fF/um2), the whole channel counted, so they are upper bounds.
* VBC: the seven working branch cascodes of msb_array, 160u/1u each, 1120 um2. The dummy
* cascode MC8 and the array's 68 dummy units have their gates on VSS.
Cvbc VBC 0 5.23p
* VBN: the 256 unit sinks of msb_array, 5u/8u each, 10240 um2, and the 84 units of out_stage
* on VBN (MKA 20, MKR 20, MBB 4, MB 32, MQ 8), 3360 um2.
Cvbn VBN 0 63.5p
* VBP: the opamp's twelve 4u/4u devices (MT, MP2) and out_stage's MT and MP2, 224 um2 or
* 1.05 pF, and about 0.5 pF for power_control. bias_mirror's own gates on VBP (MPD, MT, MPS)
* are in its netlist and are not added.
Cvbp VBP VDD 1.55p

.option method=gear reltol=1e-4
.save v(VBC) v(VBP) v(IREF)

.control
tran 2n 35u

* final value, then the last time VBC is more than 1 mV away from it
meas tran vbc_final avg v(VBC) from=33u to=35u
meas tran vbc_off avg v(VBC) from=4u to=5u
meas tran iref_peak max v(IREF) from=5u to=35u
let error = abs(v(VBC) - vbc_final)
meas tran settled when error=1m cross=last
if settled < 5u
  echo "wake_bias: VBC never came within 1 mV of its final value"
  quit 1
end
meas tran drift pp v(VBC) from=30u to=35u

let wake_us = (settled - 5u) * 1e6
let off_mv = vbc_off * 1e3
let drift_mv = drift * 1e3
echo "vbc_off_mv = $&off_mv"
echo "vbc_final_v = $&vbc_final"
echo "vbc_drift_mv = $&drift_mv"
echo "iref_peak_v = $&iref_peak"
echo "wake_bias_us = $&wake_us"
.endc
.end
