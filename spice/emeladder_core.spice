* emeladder analog core

* loop opened at the op-amp output (OPOUT to GATE) for the stability bench
.subckt emeladder_loop VDD VDDD VSS IREF IOUT T1 T2 T3 T4 T5 T6 T7 B0 B1 B2 B3 B4 B5 B6 OPOUT GATE EN

* bias and current array
* power-down: OFF and its ordered lines, in the VDD domain
Xpower VDD VDDD VSS EN VBN VBP OFF ON DLO OK_R OFF_G OFF_H OFF_B OK_B power_control
Xbias VDD VSS IREF VBN VBC VBP XR VCS OFF_B OK_B bias_mirror
Xarray VSS VBN VBC COM1 COM2 COM3 COM4 COM5 COM6 COM7 FEED msb_array

* thermometer steering, dump to VDD
Xsteer1 VDD VDDD VSS T1 COM1 IOUT VDD VCS OFF DLO steer_branch
Xsteer2 VDD VDDD VSS T2 COM2 IOUT VDD VCS OFF DLO steer_branch
Xsteer3 VDD VDDD VSS T3 COM3 IOUT VDD VCS OFF DLO steer_branch
Xsteer4 VDD VDDD VSS T4 COM4 IOUT VDD VCS OFF DLO steer_branch
Xsteer5 VDD VDDD VSS T5 COM5 IOUT VDD VCS OFF DLO steer_branch
Xsteer6 VDD VDDD VSS T6 COM6 IOUT VDD VCS OFF DLO steer_branch
Xsteer7 VDD VDDD VSS T7 COM7 IOUT VDD VCS OFF DLO steer_branch

* R-2R ladder and its leg switches
Xladder VDD VSS FEED L0 L1 L2 L3 L4 L5 L6 DUMPBUS rr_ladder
Xleg0 VDD VDDD VSS B0 L0 NODE DUMPBUS OFF ON DLO steer_leg
Xleg1 VDD VDDD VSS B1 L1 NODE DUMPBUS OFF ON DLO steer_leg
Xleg2 VDD VDDD VSS B2 L2 NODE DUMPBUS OFF ON DLO steer_leg
Xleg3 VDD VDDD VSS B3 L3 NODE DUMPBUS OFF ON DLO steer_leg
Xleg4 VDD VDDD VSS B4 L4 NODE DUMPBUS OFF ON DLO steer_leg
Xleg5 VDD VDDD VSS B5 L5 NODE DUMPBUS OFF ON DLO steer_leg
Xleg6 VDD VDDD VSS B6 L6 NODE DUMPBUS OFF ON DLO steer_leg

* regulated cascode
Xamp VDD VSS VBP DUMPBUS NODE OPOUT opamp
Xout VDD VSS VBP VBN XR GATE NODE DUMPBUS IOUT VCS OFF_G OFF_H OK_R out_stage

* estimated wire loads between the blocks
* NODE and DUMPBUS run across seven leg switches and the op-amp inputs, IOUT and VCS
* to all seven branch switches. The array's own wiring comes from its extracted layout.
Cw_vbp VBP VSS 100f
Cw_vcs VCS VSS 100f
Cw_node NODE VSS 100f
Cw_dump DUMPBUS VSS 100f
Cw_iout IOUT VSS 150f
Cw_gate OPOUT VSS 30f
.ends emeladder_loop

* closed loop, as the IP uses it
.subckt emeladder_core VDD VDDD VSS IREF IOUT T1 T2 T3 T4 T5 T6 T7 B0 B1 B2 B3 B4 B5 B6 EN
Xloop VDD VDDD VSS IREF IOUT T1 T2 T3 T4 T5 T6 T7 B0 B1 B2 B3 B4 B5 B6 GATE GATE EN emeladder_loop
.ends emeladder_core
