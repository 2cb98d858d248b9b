bias_mirror lines kicked by a full-scale thermometer step
.include $ROOT/benches/fixtures.spice

Vvdd VDD 0 {vdd}
Vvddd VDDD 0 {vddd}
Xiref IREF 0 iref_source

Xbias VDD 0 IREF VBN VBC VBP XR VCS 0 VDD bias_mirror
Xarray 0 VBN VBC COM1 COM2 COM3 COM4 COM5 COM6 COM7 LF msb_array

* seven branches switched together from the dump at VDD to the output
Vstep STEP 0 PWL(0 0 2u 0 2.001u {vddd})
Rin1 STEP IN1 1k
Rin2 STEP IN2 1k
Rin3 STEP IN3 1k
Rin4 STEP IN4 1k
Rin5 STEP IN5 1k
Rin6 STEP IN6 1k
Rin7 STEP IN7 1k
Xsteer1 VDD VDDD 0 IN1 COM1 OUT VDD VCS 0 0 steer_branch
Xsteer2 VDD VDDD 0 IN2 COM2 OUT VDD VCS 0 0 steer_branch
Xsteer3 VDD VDDD 0 IN3 COM3 OUT VDD VCS 0 0 steer_branch
Xsteer4 VDD VDDD 0 IN4 COM4 OUT VDD VCS 0 0 steer_branch
Xsteer5 VDD VDDD 0 IN5 COM5 OUT VDD VCS 0 0 steer_branch
Xsteer6 VDD VDDD 0 IN6 COM6 OUT VDD VCS 0 0 steer_branch
Xsteer7 VDD VDDD 0 IN7 COM7 OUT VDD VCS 0 0 steer_branch
Vout OUT 0 1.5

* ladder feed held near its top-node level
Vtop TOP 0 0.55
Rlf LF TOP 1k

* gates of the keep-alive and holder units on VBN, the op-amp and return on VBP
Xkeep KEEP VBN KEEPS 0 sg13_hv_nmos w=220u l=8u ng=44 m=1
Rkeep KEEPS 0 10.8k
Vkeep KEEP 0 0.7
Xbiasp BIASP VBP VDD VDD sg13_hv_pmos w=80u l=4u ng=20 m=1
Vbiasp BIASP 0 1.5

.option method=gear reltol=1e-4
.save v(VBN) v(VBC) v(XR) v(xarray.x1) i(Vout)

.control
echo "bias_kick: full-scale step at 2 us, final value from 12 us to 16 us"
tran 2n 16u
let iout = -i(vout)

* levels before the edge and long after it
let vbn_before = -1
let vbc_before = -1
let iout_final = -1
let xr_level = -1
let x_level = -1
meas tran vbn_before avg v(VBN) from=1.5u to=1.99u
meas tran vbc_before avg v(VBC) from=1.5u to=1.99u
meas tran iout_final avg iout from=12u to=16u
meas tran xr_level avg v(XR) from=12u to=16u
meas tran x_level avg v(xarray.x1) from=12u to=16u

* excursions of the bias lines after the edge
let vbn_low = -1
let vbn_high = -1
let vbc_low = -1
let vbc_high = -1
meas tran vbn_low min v(VBN) from=2u to=16u
meas tran vbn_high max v(VBN) from=2u to=16u
meas tran vbc_low min v(VBC) from=2u to=16u
meas tran vbc_high max v(VBC) from=2u to=16u

* last time the error leaves 0.05 % of full scale
let error = abs(iout - iout_final)
let t_settle = -1
meas tran t_settle when error=51.15n cross=last from=2u to=16u
if vbn_before = -1 | vbc_before = -1 | iout_final = -1 | xr_level = -1 | x_level = -1 | vbn_low = -1 | vbn_high = -1 | vbc_low = -1 | vbc_high = -1 | t_settle = -1
  echo "bias_kick: a measure found no value"
  quit 1
end

let vbn_kick_mv = 1e3 * max(vbn_before - vbn_low, vbn_high - vbn_before)
let vbc_kick_mv = 1e3 * max(vbc_before - vbc_low, vbc_high - vbc_before)
let settle_us = 1e6 * (t_settle - 2u)
let iout_ua = 1e6 * iout_final
let x_offset_mv = 1e3 * (x_level - xr_level)
echo "vbn_kick_mv = $&vbn_kick_mv"
echo "vbc_kick_mv = $&vbc_kick_mv"
echo "settle_us = $&settle_us"
echo "iout_ua = $&iout_ua"
echo "x_offset_mv = $&x_offset_mv"
.endc
.end
