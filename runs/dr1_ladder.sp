R-2R ladder leg currents at DC
Vdd vdd 0 {vdd}
Vddd vddd 0 {vddd}

* steer every leg to NODE
Xladder vdd 0 top l0 l1 l2 l3 l4 l5 l6 dumpbus rr_ladder
Xleg0 vdd vddd 0 bit l0 out0 dumpbus 0 VDD 0 steer_leg
Xleg1 vdd vddd 0 bit l1 out1 dumpbus 0 VDD 0 steer_leg
Xleg2 vdd vddd 0 bit l2 out2 dumpbus 0 VDD 0 steer_leg
Xleg3 vdd vddd 0 bit l3 out3 dumpbus 0 VDD 0 steer_leg
Xleg4 vdd vddd 0 bit l4 out4 dumpbus 0 VDD 0 steer_leg
Xleg5 vdd vddd 0 bit l5 out5 dumpbus 0 VDD 0 steer_leg
Xleg6 vdd vddd 0 bit l6 out6 dumpbus 0 VDD 0 steer_leg
Vbit bit 0 {vddd}

* read each leg between its OUT and NODE
Vleg0 node out0 0
Vleg1 node out1 0
Vleg2 node out2 0
Vleg3 node out3 0
Vleg4 node out4 0
Vleg5 node out5 0
Vleg6 node out6 0

* hold NODE and DUMPBUS, pull the feed out of TOP
Vnode node 0 0.70
Vdumpbus dumpbus 0 0.70
Ifeed top 0 12.8u

.control
echo "dr1_ladder: operating point"
op
echo "top_v = $&v(top)"

* print the leg currents
let leg0_ua = 1e6*i(vleg0)
let leg1_ua = 1e6*i(vleg1)
let leg2_ua = 1e6*i(vleg2)
let leg3_ua = 1e6*i(vleg3)
let leg4_ua = 1e6*i(vleg4)
let leg5_ua = 1e6*i(vleg5)
let leg6_ua = 1e6*i(vleg6)
echo "leg0_ua = $&leg0_ua"
echo "leg1_ua = $&leg1_ua"
echo "leg2_ua = $&leg2_ua"
echo "leg3_ua = $&leg3_ua"
echo "leg4_ua = $&leg4_ua"
echo "leg5_ua = $&leg5_ua"
echo "leg6_ua = $&leg6_ua"
let termination_ua = 12.8-(leg0_ua+leg1_ua+leg2_ua+leg3_ua+leg4_ua+leg5_ua+leg6_ua)
echo "termination_ua = $&termination_ua"

* compare each leg with its own share of the 12.8 uA feed
let legs = vector(7)
let legs[0] = leg0_ua
let legs[1] = leg1_ua
let legs[2] = leg2_ua
let legs[3] = leg3_ua
let legs[4] = leg4_ua
let legs[5] = leg5_ua
let legs[6] = leg6_ua
let ideal = 0.1*2^vector(7)
let binary_error_pct = vecmax(100*abs(legs/ideal-1))
echo "binary_error_pct = $&binary_error_pct"
.endc
.end
