Branch current mismatch of the MSB unit sinks

* drive IREF as at the IP pin
vdd vdd 0 {vdd}
iref 0 irefs dc 10u
rleak irefs 0 100meg
cref irefs 0 1p
rser irefs iref 1k
xbias vdd 0 iref vbn vbc vbp xr vcs 0 vdd bias_mirror

* draw six arrays: 42 cascoded branches held at 1.0 V, the ladder feeds at the
* reference unit drain, as the holder keeps them
exr xrcopy 0 xr 0 1
xarr1 0 vbn vbc o1_1 o1_2 o1_3 o1_4 o1_5 o1_6 o1_7 o1_8 msb_array
xarr2 0 vbn vbc o2_1 o2_2 o2_3 o2_4 o2_5 o2_6 o2_7 o2_8 msb_array
xarr3 0 vbn vbc o3_1 o3_2 o3_3 o3_4 o3_5 o3_6 o3_7 o3_8 msb_array
xarr4 0 vbn vbc o4_1 o4_2 o4_3 o4_4 o4_5 o4_6 o4_7 o4_8 msb_array
xarr5 0 vbn vbc o5_1 o5_2 o5_3 o5_4 o5_5 o5_6 o5_7 o5_8 msb_array
xarr6 0 vbn vbc o6_1 o6_2 o6_3 o6_4 o6_5 o6_6 o6_7 o6_8 msb_array
v1_1 o1_1 0 1.0
v1_2 o1_2 0 1.0
v1_3 o1_3 0 1.0
v1_4 o1_4 0 1.0
v1_5 o1_5 0 1.0
v1_6 o1_6 0 1.0
v1_7 o1_7 0 1.0
v1_8 o1_8 xrcopy 0
v2_1 o2_1 0 1.0
v2_2 o2_2 0 1.0
v2_3 o2_3 0 1.0
v2_4 o2_4 0 1.0
v2_5 o2_5 0 1.0
v2_6 o2_6 0 1.0
v2_7 o2_7 0 1.0
v2_8 o2_8 xrcopy 0
v3_1 o3_1 0 1.0
v3_2 o3_2 0 1.0
v3_3 o3_3 0 1.0
v3_4 o3_4 0 1.0
v3_5 o3_5 0 1.0
v3_6 o3_6 0 1.0
v3_7 o3_7 0 1.0
v3_8 o3_8 xrcopy 0
v4_1 o4_1 0 1.0
v4_2 o4_2 0 1.0
v4_3 o4_3 0 1.0
v4_4 o4_4 0 1.0
v4_5 o4_5 0 1.0
v4_6 o4_6 0 1.0
v4_7 o4_7 0 1.0
v4_8 o4_8 xrcopy 0
v5_1 o5_1 0 1.0
v5_2 o5_2 0 1.0
v5_3 o5_3 0 1.0
v5_4 o5_4 0 1.0
v5_5 o5_5 0 1.0
v5_6 o5_6 0 1.0
v5_7 o5_7 0 1.0
v5_8 o5_8 xrcopy 0
v6_1 o6_1 0 1.0
v6_2 o6_2 0 1.0
v6_3 o6_3 0 1.0
v6_4 o6_4 0 1.0
v6_5 o6_5 0 1.0
v6_6 o6_6 0 1.0
v6_7 o6_7 0 1.0
v6_8 o6_8 xrcopy 0

* probe a nominal unit at the array's bias
vprobe_d probe_d 0 0.43
vprobe_s probe_s 0 0.19
xprobe probe_d vbn probe_s 0 sg13_hv_nmos w=5u l=8u ng=1 m=1 mm_ok=0

.control
* bias the probe like a unit of branch 1
op
alter vprobe_d dc = v(xarr1.x1)
alter vprobe_s dc = v(xarr1.s1)
op

* collect the branch currents
let branch = vector(48)
let branch[0] = -i(v1_1)
let branch[1] = -i(v1_2)
let branch[2] = -i(v1_3)
let branch[3] = -i(v1_4)
let branch[4] = -i(v1_5)
let branch[5] = -i(v1_6)
let branch[6] = -i(v1_7)
let branch[7] = -i(v1_8)
let branch[8] = -i(v2_1)
let branch[9] = -i(v2_2)
let branch[10] = -i(v2_3)
let branch[11] = -i(v2_4)
let branch[12] = -i(v2_5)
let branch[13] = -i(v2_6)
let branch[14] = -i(v2_7)
let branch[15] = -i(v2_8)
let branch[16] = -i(v3_1)
let branch[17] = -i(v3_2)
let branch[18] = -i(v3_3)
let branch[19] = -i(v3_4)
let branch[20] = -i(v3_5)
let branch[21] = -i(v3_6)
let branch[22] = -i(v3_7)
let branch[23] = -i(v3_8)
let branch[24] = -i(v4_1)
let branch[25] = -i(v4_2)
let branch[26] = -i(v4_3)
let branch[27] = -i(v4_4)
let branch[28] = -i(v4_5)
let branch[29] = -i(v4_6)
let branch[30] = -i(v4_7)
let branch[31] = -i(v4_8)
let branch[32] = -i(v5_1)
let branch[33] = -i(v5_2)
let branch[34] = -i(v5_3)
let branch[35] = -i(v5_4)
let branch[36] = -i(v5_5)
let branch[37] = -i(v5_6)
let branch[38] = -i(v5_7)
let branch[39] = -i(v5_8)
let branch[40] = -i(v6_1)
let branch[41] = -i(v6_2)
let branch[42] = -i(v6_3)
let branch[43] = -i(v6_4)
let branch[44] = -i(v6_5)
let branch[45] = -i(v6_6)
let branch[46] = -i(v6_7)
let branch[47] = -i(v6_8)

* report the spread as a share of the mean
let branch_mean = mean(branch)
let branch_sigma = sqrt(mean((branch - branch_mean)^2) * 48 / 47)
let branch_mean_ua = branch_mean * 1e6
let branch_sigma_pct = 100 * branch_sigma / branch_mean

* report gm/Id of the probe unit
let unit_gmid = @n.xprobe.nsg13_hv_nmos[gm] / @n.xprobe.nsg13_hv_nmos[ids]
let unit_ua = @n.xprobe.nsg13_hv_nmos[ids] * 1e6

echo "branch_sigma_pct = $&branch_sigma_pct"
echo "branch_mean_ua = $&branch_mean_ua"
echo "unit_gmid = $&unit_gmid"
echo "unit_ua = $&unit_ua"
.endc
.end
