bias_mirror start-up with the supply ramped and IREF on from zero
.include $ROOT/benches/fixtures.spice

* supplies ramp from zero, IREF on from the start
Vvdd VDD 0 PWL(0 0 10u {vdd})
Vvddd VDDD 0 PWL(0 0 10u {vddd})
Xiref IREF 0 iref_source

Xbias VDD 0 IREF VBN VBC VBP XR VCS 0 VDD bias_mirror
Xarray 0 VBN VBC T1 T2 T3 T4 T5 T6 T7 LF msb_array

* branches steered to their dump at VDD, as at code 0, and the output pin at 0.8 V
Xsteer1 VDD VDDD 0 0 T1 PIN VDD VCS 0 0 steer_branch
Xsteer2 VDD VDDD 0 0 T2 PIN VDD VCS 0 0 steer_branch
Xsteer3 VDD VDDD 0 0 T3 PIN VDD VCS 0 0 steer_branch
Xsteer4 VDD VDDD 0 0 T4 PIN VDD VCS 0 0 steer_branch
Xsteer5 VDD VDDD 0 0 T5 PIN VDD VCS 0 0 steer_branch
Xsteer6 VDD VDDD 0 0 T6 PIN VDD VCS 0 0 steer_branch
Xsteer7 VDD VDDD 0 0 T7 PIN VDD VCS 0 0 steer_branch
Xload PIN DRIVE 0 pin_load
Vdrive DRIVE 0 0.8

* ladder feed held near its top-node level
Vtop TOP 0 PWL(0 0 10u 0.55)
Rlf LF TOP 1k

* gates of the keep-alive and holder units on VBN, the op-amp and return on VBP
Xkeep KEEP VBN KEEPS 0 sg13_hv_nmos w=220u l=8u ng=44 m=1
Rkeep KEEPS 0 10.8k
Rkeepd KEEP VDD 10k
Xbiasp BIASP VBP VDD VDD sg13_hv_pmos w=80u l=4u ng=20 m=1
Rbiasp BIASP 0 50k

.option method=gear reltol=1e-4
.save v(IREF) v(VBC) v(VDD) v(xbias.tail)

.control
echo "bias_startup: VDD ramp in 10 us, IREF on from 0"
tran 10n 25u

* peak and settled levels
let iref_peak = -1
let iref_final = -1
let vbc_final = -1
let tail_final = -1
let vdd_final = -1
meas tran iref_peak max v(IREF) from=0 to=25u
meas tran iref_final avg v(IREF) from=23u to=25u
meas tran vbc_final avg v(VBC) from=23u to=25u
meas tran tail_final avg v(xbias.tail) from=23u to=25u
meas tran vdd_final avg v(VDD) from=23u to=25u
if iref_peak = -1 | iref_final = -1 | vbc_final = -1 | tail_final = -1 | vdd_final = -1
  echo "bias_startup: a measure found no value"
  quit 1
end

* follower offset and the headroom of its tail source
let vbc_offset_mv = 1e3 * (vbc_final - iref_final)
let tail_headroom_v = vdd_final - tail_final
echo "iref_peak_v = $&iref_peak"
echo "iref_v = $&iref_final"
echo "vbc_offset_mv = $&vbc_offset_mv"
echo "tail_headroom_v = $&tail_headroom_v"
.endc
.end
