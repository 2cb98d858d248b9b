DR2 op-amp offset and keep-alive imbalance, mismatch draws

* supply and bench bias
Vdd VDD 0 {vdd}
XBP VBP VBP VDD VDD sg13_hv_pmos w=4u l=4u
IBP VBP 0 2.5u
IBN VDD VBN 0.4u
XBN VBN VBN SBN 0 sg13_hv_nmos w=5u l=8u
XRBN SBN 0 0 rppd w=1e-6 l=1846e-6
Vcm CM 0 0.7
Vcs VCS 0 2.4

* 20 op-amps as unity-gain followers at 0.7 V
Xamp1 VDD 0 VBP CM OUT1 OUT1 opamp
Xamp2 VDD 0 VBP CM OUT2 OUT2 opamp
Xamp3 VDD 0 VBP CM OUT3 OUT3 opamp
Xamp4 VDD 0 VBP CM OUT4 OUT4 opamp
Xamp5 VDD 0 VBP CM OUT5 OUT5 opamp
Xamp6 VDD 0 VBP CM OUT6 OUT6 opamp
Xamp7 VDD 0 VBP CM OUT7 OUT7 opamp
Xamp8 VDD 0 VBP CM OUT8 OUT8 opamp
Xamp9 VDD 0 VBP CM OUT9 OUT9 opamp
Xamp10 VDD 0 VBP CM OUT10 OUT10 opamp
Xamp11 VDD 0 VBP CM OUT11 OUT11 opamp
Xamp12 VDD 0 VBP CM OUT12 OUT12 opamp
Xamp13 VDD 0 VBP CM OUT13 OUT13 opamp
Xamp14 VDD 0 VBP CM OUT14 OUT14 opamp
Xamp15 VDD 0 VBP CM OUT15 OUT15 opamp
Xamp16 VDD 0 VBP CM OUT16 OUT16 opamp
Xamp17 VDD 0 VBP CM OUT17 OUT17 opamp
Xamp18 VDD 0 VBP CM OUT18 OUT18 opamp
Xamp19 VDD 0 VBP CM OUT19 OUT19 opamp
Xamp20 VDD 0 VBP CM OUT20 OUT20 opamp

* 20 output stages with NODE held at 0.7 V and the pin at 1.5 V
Vgate GATE 0 1.45
Vxr XR 0 0.43
Xout1 VDD 0 VBP VBN XR GATE NODE1 DUMP1 IOUT1 VCS 0 0 VDD out_stage
Vnode1 NODE1 0 0.7
Viout1 IOUT1 0 1.5
Xout2 VDD 0 VBP VBN XR GATE NODE2 DUMP2 IOUT2 VCS 0 0 VDD out_stage
Vnode2 NODE2 0 0.7
Viout2 IOUT2 0 1.5
Xout3 VDD 0 VBP VBN XR GATE NODE3 DUMP3 IOUT3 VCS 0 0 VDD out_stage
Vnode3 NODE3 0 0.7
Viout3 IOUT3 0 1.5
Xout4 VDD 0 VBP VBN XR GATE NODE4 DUMP4 IOUT4 VCS 0 0 VDD out_stage
Vnode4 NODE4 0 0.7
Viout4 IOUT4 0 1.5
Xout5 VDD 0 VBP VBN XR GATE NODE5 DUMP5 IOUT5 VCS 0 0 VDD out_stage
Vnode5 NODE5 0 0.7
Viout5 IOUT5 0 1.5
Xout6 VDD 0 VBP VBN XR GATE NODE6 DUMP6 IOUT6 VCS 0 0 VDD out_stage
Vnode6 NODE6 0 0.7
Viout6 IOUT6 0 1.5
Xout7 VDD 0 VBP VBN XR GATE NODE7 DUMP7 IOUT7 VCS 0 0 VDD out_stage
Vnode7 NODE7 0 0.7
Viout7 IOUT7 0 1.5
Xout8 VDD 0 VBP VBN XR GATE NODE8 DUMP8 IOUT8 VCS 0 0 VDD out_stage
Vnode8 NODE8 0 0.7
Viout8 IOUT8 0 1.5
Xout9 VDD 0 VBP VBN XR GATE NODE9 DUMP9 IOUT9 VCS 0 0 VDD out_stage
Vnode9 NODE9 0 0.7
Viout9 IOUT9 0 1.5
Xout10 VDD 0 VBP VBN XR GATE NODE10 DUMP10 IOUT10 VCS 0 0 VDD out_stage
Vnode10 NODE10 0 0.7
Viout10 IOUT10 0 1.5
Xout11 VDD 0 VBP VBN XR GATE NODE11 DUMP11 IOUT11 VCS 0 0 VDD out_stage
Vnode11 NODE11 0 0.7
Viout11 IOUT11 0 1.5
Xout12 VDD 0 VBP VBN XR GATE NODE12 DUMP12 IOUT12 VCS 0 0 VDD out_stage
Vnode12 NODE12 0 0.7
Viout12 IOUT12 0 1.5
Xout13 VDD 0 VBP VBN XR GATE NODE13 DUMP13 IOUT13 VCS 0 0 VDD out_stage
Vnode13 NODE13 0 0.7
Viout13 IOUT13 0 1.5
Xout14 VDD 0 VBP VBN XR GATE NODE14 DUMP14 IOUT14 VCS 0 0 VDD out_stage
Vnode14 NODE14 0 0.7
Viout14 IOUT14 0 1.5
Xout15 VDD 0 VBP VBN XR GATE NODE15 DUMP15 IOUT15 VCS 0 0 VDD out_stage
Vnode15 NODE15 0 0.7
Viout15 IOUT15 0 1.5
Xout16 VDD 0 VBP VBN XR GATE NODE16 DUMP16 IOUT16 VCS 0 0 VDD out_stage
Vnode16 NODE16 0 0.7
Viout16 IOUT16 0 1.5
Xout17 VDD 0 VBP VBN XR GATE NODE17 DUMP17 IOUT17 VCS 0 0 VDD out_stage
Vnode17 NODE17 0 0.7
Viout17 IOUT17 0 1.5
Xout18 VDD 0 VBP VBN XR GATE NODE18 DUMP18 IOUT18 VCS 0 0 VDD out_stage
Vnode18 NODE18 0 0.7
Viout18 IOUT18 0 1.5
Xout19 VDD 0 VBP VBN XR GATE NODE19 DUMP19 IOUT19 VCS 0 0 VDD out_stage
Vnode19 NODE19 0 0.7
Viout19 IOUT19 0 1.5
Xout20 VDD 0 VBP VBN XR GATE NODE20 DUMP20 IOUT20 VCS 0 0 VDD out_stage
Vnode20 NODE20 0 0.7
Viout20 IOUT20 0 1.5

.option method=gear reltol=1e-4
.control
op

* offset of each op-amp
let off1 = (v(OUT1) - 0.7)*1000
echo "op-amp 1: offset $&off1 mV"
let off2 = (v(OUT2) - 0.7)*1000
echo "op-amp 2: offset $&off2 mV"
let off3 = (v(OUT3) - 0.7)*1000
echo "op-amp 3: offset $&off3 mV"
let off4 = (v(OUT4) - 0.7)*1000
echo "op-amp 4: offset $&off4 mV"
let off5 = (v(OUT5) - 0.7)*1000
echo "op-amp 5: offset $&off5 mV"
let off6 = (v(OUT6) - 0.7)*1000
echo "op-amp 6: offset $&off6 mV"
let off7 = (v(OUT7) - 0.7)*1000
echo "op-amp 7: offset $&off7 mV"
let off8 = (v(OUT8) - 0.7)*1000
echo "op-amp 8: offset $&off8 mV"
let off9 = (v(OUT9) - 0.7)*1000
echo "op-amp 9: offset $&off9 mV"
let off10 = (v(OUT10) - 0.7)*1000
echo "op-amp 10: offset $&off10 mV"
let off11 = (v(OUT11) - 0.7)*1000
echo "op-amp 11: offset $&off11 mV"
let off12 = (v(OUT12) - 0.7)*1000
echo "op-amp 12: offset $&off12 mV"
let off13 = (v(OUT13) - 0.7)*1000
echo "op-amp 13: offset $&off13 mV"
let off14 = (v(OUT14) - 0.7)*1000
echo "op-amp 14: offset $&off14 mV"
let off15 = (v(OUT15) - 0.7)*1000
echo "op-amp 15: offset $&off15 mV"
let off16 = (v(OUT16) - 0.7)*1000
echo "op-amp 16: offset $&off16 mV"
let off17 = (v(OUT17) - 0.7)*1000
echo "op-amp 17: offset $&off17 mV"
let off18 = (v(OUT18) - 0.7)*1000
echo "op-amp 18: offset $&off18 mV"
let off19 = (v(OUT19) - 0.7)*1000
echo "op-amp 19: offset $&off19 mV"
let off20 = (v(OUT20) - 0.7)*1000
echo "op-amp 20: offset $&off20 mV"
let offset_mean = (off1 + off2 + off3 + off4 + off5 + off6 + off7 + off8 + off9 + off10 + off11 + off12 + off13 + off14 + off15 + off16 + off17 + off18 + off19 + off20)/20
let offset_sigma = sqrt(((off1 - offset_mean)^2 + (off2 - offset_mean)^2 + (off3 - offset_mean)^2 + (off4 - offset_mean)^2 + (off5 - offset_mean)^2 + (off6 - offset_mean)^2 + (off7 - offset_mean)^2 + (off8 - offset_mean)^2 + (off9 - offset_mean)^2 + (off10 - offset_mean)^2 + (off11 - offset_mean)^2 + (off12 - offset_mean)^2 + (off13 - offset_mean)^2 + (off14 - offset_mean)^2 + (off15 - offset_mean)^2 + (off16 - offset_mean)^2 + (off17 - offset_mean)^2 + (off18 - offset_mean)^2 + (off19 - offset_mean)^2 + (off20 - offset_mean)^2)/19)

* keep-alive less its return, positive when the return is larger
let imb1 = (i(Viout1) + i(Vnode1))*1e9
echo "output stage 1: imbalance $&imb1 nA"
let imb2 = (i(Viout2) + i(Vnode2))*1e9
echo "output stage 2: imbalance $&imb2 nA"
let imb3 = (i(Viout3) + i(Vnode3))*1e9
echo "output stage 3: imbalance $&imb3 nA"
let imb4 = (i(Viout4) + i(Vnode4))*1e9
echo "output stage 4: imbalance $&imb4 nA"
let imb5 = (i(Viout5) + i(Vnode5))*1e9
echo "output stage 5: imbalance $&imb5 nA"
let imb6 = (i(Viout6) + i(Vnode6))*1e9
echo "output stage 6: imbalance $&imb6 nA"
let imb7 = (i(Viout7) + i(Vnode7))*1e9
echo "output stage 7: imbalance $&imb7 nA"
let imb8 = (i(Viout8) + i(Vnode8))*1e9
echo "output stage 8: imbalance $&imb8 nA"
let imb9 = (i(Viout9) + i(Vnode9))*1e9
echo "output stage 9: imbalance $&imb9 nA"
let imb10 = (i(Viout10) + i(Vnode10))*1e9
echo "output stage 10: imbalance $&imb10 nA"
let imb11 = (i(Viout11) + i(Vnode11))*1e9
echo "output stage 11: imbalance $&imb11 nA"
let imb12 = (i(Viout12) + i(Vnode12))*1e9
echo "output stage 12: imbalance $&imb12 nA"
let imb13 = (i(Viout13) + i(Vnode13))*1e9
echo "output stage 13: imbalance $&imb13 nA"
let imb14 = (i(Viout14) + i(Vnode14))*1e9
echo "output stage 14: imbalance $&imb14 nA"
let imb15 = (i(Viout15) + i(Vnode15))*1e9
echo "output stage 15: imbalance $&imb15 nA"
let imb16 = (i(Viout16) + i(Vnode16))*1e9
echo "output stage 16: imbalance $&imb16 nA"
let imb17 = (i(Viout17) + i(Vnode17))*1e9
echo "output stage 17: imbalance $&imb17 nA"
let imb18 = (i(Viout18) + i(Vnode18))*1e9
echo "output stage 18: imbalance $&imb18 nA"
let imb19 = (i(Viout19) + i(Vnode19))*1e9
echo "output stage 19: imbalance $&imb19 nA"
let imb20 = (i(Viout20) + i(Vnode20))*1e9
echo "output stage 20: imbalance $&imb20 nA"
let imbalance_mean = (imb1 + imb2 + imb3 + imb4 + imb5 + imb6 + imb7 + imb8 + imb9 + imb10 + imb11 + imb12 + imb13 + imb14 + imb15 + imb16 + imb17 + imb18 + imb19 + imb20)/20
let imbalance_sigma = sqrt(((imb1 - imbalance_mean)^2 + (imb2 - imbalance_mean)^2 + (imb3 - imbalance_mean)^2 + (imb4 - imbalance_mean)^2 + (imb5 - imbalance_mean)^2 + (imb6 - imbalance_mean)^2 + (imb7 - imbalance_mean)^2 + (imb8 - imbalance_mean)^2 + (imb9 - imbalance_mean)^2 + (imb10 - imbalance_mean)^2 + (imb11 - imbalance_mean)^2 + (imb12 - imbalance_mean)^2 + (imb13 - imbalance_mean)^2 + (imb14 - imbalance_mean)^2 + (imb15 - imbalance_mean)^2 + (imb16 - imbalance_mean)^2 + (imb17 - imbalance_mean)^2 + (imb18 - imbalance_mean)^2 + (imb19 - imbalance_mean)^2 + (imb20 - imbalance_mean)^2)/19)

* figures against 0.15 mV and 50 nA / 3
echo "offset_mean_mv = $&offset_mean"
echo "offset_sigma_mv = $&offset_sigma"
echo "offset_budget_mv = 0.15"
echo "keepalive_imbalance_mean_na = $&imbalance_mean"
echo "keepalive_imbalance_sigma_na = $&imbalance_sigma"
.endc
.end
