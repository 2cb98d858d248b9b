v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Ladder leg steering, make before break} -140 -480 0 0 0.5 0.5 {}
T {input inverter at VDDD} -100 -330 0 0 0.3 0.3 {}
T {level shifter to VDD} 260 -330 0 0 0.3 0.3 {}
T {NAND and buffer pairs: a gate falls only after the other is high} 620 -400 0 0 0.3 0.3 {}
T {steering pair} 1660 -330 0 0 0.3 0.3 {}
T {MPI twice the NMOS: the hv PMOS is weak at 1.08 V} -100 0 0 0 0.2 0.2 {}
T {MPL long and narrow, so a 1.08 V pull-down wins at ss, -40 C} 260 0 0 0 0.2 0.2 {}
T {minimum logic sizes; MPD and MND drive a 40 um switch gate in 1 ns} 620 0 0 0 0.2 0.2 {}
T {both sides sit within millivolts, and the ladder must never see an open leg} 1660 0 0 0 0.2 0.2 {}
T {MSON leg size: Rsw 75 Ohm at slow_hot against 160 Ohm (1% of 2R)} 1660 30 0 0 0.2 0.2 {}
C {iopin.sym} -120 -420 0 0 {name=p1 lab=VDD}
C {iopin.sym} -120 -390 0 0 {name=p2 lab=VDDD}
C {iopin.sym} -120 -360 0 0 {name=p3 lab=VSS}
C {ipin.sym} -120 -150 0 0 {name=p4 lab=IN}
C {iopin.sym} 1780 -40 0 0 {name=p5 lab=COM}
C {iopin.sym} 1720 -240 3 0 {name=p6 lab=OUT}
C {iopin.sym} 1840 -240 3 0 {name=p7 lab=DUMP}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -200 0 0 {name=MPI l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -100 0 0 {name=MNI l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=l1 lab=VDDD}
C {lab_pin.sym} 20 -200 0 1 {name=l2 lab=VDDD}
C {lab_pin.sym} 20 -70 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 -100 0 1 {name=l4 lab=VSS}
C {lab_pin.sym} 100 -150 0 1 {name=l5 lab=INB}
N -120 -150 -60 -150 {lab=IN}
N -60 -200 -60 -150 {lab=IN}
N -60 -150 -60 -100 {lab=IN}
N -60 -200 -20 -200 {lab=IN}
N -60 -100 -20 -100 {lab=IN}
N 20 -170 20 -150 {lab=INB}
N 20 -150 20 -130 {lab=INB}
N 20 -150 100 -150 {lab=INB}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -200 0 0 {name=MPL1 l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -200 0 1 {name=MPL2 l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -100 0 0 {name=MNL1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 -100 0 1 {name=MNL2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -230 0 1 {name=l6 lab=VDD}
C {lab_pin.sym} 320 -200 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} 480 -230 0 0 {name=l8 lab=VDD}
C {lab_pin.sym} 480 -200 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 320 -70 0 1 {name=l10 lab=VSS}
C {lab_pin.sym} 320 -100 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 480 -70 0 0 {name=l12 lab=VSS}
C {lab_pin.sym} 480 -100 0 0 {name=l13 lab=VSS}
C {lab_pin.sym} 280 -200 0 0 {name=l14 lab=Q}
C {lab_pin.sym} 520 -200 0 1 {name=l15 lab=QB}
C {lab_pin.sym} 280 -100 0 0 {name=l16 lab=IN}
C {lab_pin.sym} 520 -100 0 1 {name=l17 lab=INB}
C {lab_pin.sym} 360 -150 0 1 {name=l18 lab=QB}
C {lab_pin.sym} 440 -150 0 0 {name=l19 lab=Q}
N 320 -170 320 -150 {lab=QB}
N 320 -150 320 -130 {lab=QB}
N 320 -150 360 -150 {lab=QB}
N 480 -170 480 -150 {lab=Q}
N 480 -150 480 -130 {lab=Q}
N 440 -150 480 -150 {lab=Q}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -240 0 0 {name=MPAGON l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -240 0 0 {name=MPBGON l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 -140 0 0 {name=MNAGON l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 -60 0 0 {name=MNBGON l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -270 0 1 {name=l20 lab=VDD}
C {lab_pin.sym} 720 -240 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 820 -270 0 1 {name=l22 lab=VDD}
C {lab_pin.sym} 820 -240 0 1 {name=l23 lab=VDD}
C {lab_pin.sym} 720 -140 0 1 {name=l24 lab=VSS}
C {lab_pin.sym} 720 -60 0 1 {name=l25 lab=VSS}
C {lab_pin.sym} 720 -30 0 1 {name=l26 lab=VSS}
C {lab_pin.sym} 640 -190 0 0 {name=l27 lab=QB}
C {lab_pin.sym} 780 -240 0 0 {name=l28 lab=GDUMP}
C {lab_pin.sym} 680 -60 0 0 {name=l29 lab=GDUMP}
C {lab_pin.sym} 720 -100 0 0 {name=l30 lab=SGON}
N 640 -240 680 -240 {lab=QB}
N 640 -240 640 -190 {lab=QB}
N 640 -190 640 -140 {lab=QB}
N 640 -140 680 -140 {lab=QB}
N 720 -210 720 -190 {lab=NGON}
N 720 -190 820 -190 {lab=NGON}
N 820 -190 820 -210 {lab=NGON}
N 720 -190 720 -170 {lab=NGON}
N 720 -110 720 -100 {lab=SGON}
N 720 -100 720 -90 {lab=SGON}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -170 0 0 {name=MPCGON l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 -70 0 0 {name=MNCGON l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -170 0 0 {name=MPDGON l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 -70 0 0 {name=MNDGON l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -200 0 1 {name=l31 lab=VDD}
C {lab_pin.sym} 920 -170 0 1 {name=l32 lab=VDD}
C {lab_pin.sym} 920 -70 0 1 {name=l33 lab=VSS}
C {lab_pin.sym} 920 -40 0 1 {name=l34 lab=VSS}
C {lab_pin.sym} 1020 -200 0 1 {name=l35 lab=VDD}
C {lab_pin.sym} 1020 -170 0 1 {name=l36 lab=VDD}
C {lab_pin.sym} 1020 -70 0 1 {name=l37 lab=VSS}
C {lab_pin.sym} 1020 -40 0 1 {name=l38 lab=VSS}
C {lab_pin.sym} 940 -120 0 1 {name=l39 lab=BGON}
C {lab_pin.sym} 1060 -120 0 1 {name=l40 lab=GON}
N 820 -190 840 -190 {lab=NGON}
N 840 -190 840 -150 {lab=NGON}
N 840 -150 840 -120 {lab=NGON}
N 840 -120 860 -120 {lab=NGON}
N 860 -170 880 -170 {lab=NGON}
N 860 -170 860 -120 {lab=NGON}
N 860 -120 860 -70 {lab=NGON}
N 860 -70 880 -70 {lab=NGON}
N 920 -140 920 -120 {lab=BGON}
N 920 -120 920 -100 {lab=BGON}
N 920 -120 940 -120 {lab=BGON}
N 940 -120 960 -120 {lab=BGON}
N 960 -170 980 -170 {lab=BGON}
N 960 -170 960 -120 {lab=BGON}
N 960 -120 960 -70 {lab=BGON}
N 960 -70 980 -70 {lab=BGON}
N 1020 -140 1020 -120 {lab=GON}
N 1020 -120 1020 -100 {lab=GON}
N 1020 -120 1060 -120 {lab=GON}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -240 0 0 {name=MPAGDUMP l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 -240 0 0 {name=MPBGDUMP l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 -140 0 0 {name=MNAGDUMP l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 -60 0 0 {name=MNBGDUMP l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -270 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} 1220 -240 0 1 {name=l42 lab=VDD}
C {lab_pin.sym} 1320 -270 0 1 {name=l43 lab=VDD}
C {lab_pin.sym} 1320 -240 0 1 {name=l44 lab=VDD}
C {lab_pin.sym} 1220 -140 0 1 {name=l45 lab=VSS}
C {lab_pin.sym} 1220 -60 0 1 {name=l46 lab=VSS}
C {lab_pin.sym} 1220 -30 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 1140 -190 0 0 {name=l48 lab=Q}
C {lab_pin.sym} 1280 -240 0 0 {name=l49 lab=GON}
C {lab_pin.sym} 1180 -60 0 0 {name=l50 lab=GON}
C {lab_pin.sym} 1220 -100 0 0 {name=l51 lab=SGDUMP}
N 1140 -240 1180 -240 {lab=Q}
N 1140 -240 1140 -190 {lab=Q}
N 1140 -190 1140 -140 {lab=Q}
N 1140 -140 1180 -140 {lab=Q}
N 1220 -210 1220 -190 {lab=NGDUMP}
N 1220 -190 1320 -190 {lab=NGDUMP}
N 1320 -190 1320 -210 {lab=NGDUMP}
N 1220 -190 1220 -170 {lab=NGDUMP}
N 1220 -110 1220 -100 {lab=SGDUMP}
N 1220 -100 1220 -90 {lab=SGDUMP}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 -170 0 0 {name=MPCGDUMP l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 -70 0 0 {name=MNCGDUMP l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 -170 0 0 {name=MPDGDUMP l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 -70 0 0 {name=MNDGDUMP l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -200 0 1 {name=l52 lab=VDD}
C {lab_pin.sym} 1420 -170 0 1 {name=l53 lab=VDD}
C {lab_pin.sym} 1420 -70 0 1 {name=l54 lab=VSS}
C {lab_pin.sym} 1420 -40 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 1520 -200 0 1 {name=l56 lab=VDD}
C {lab_pin.sym} 1520 -170 0 1 {name=l57 lab=VDD}
C {lab_pin.sym} 1520 -70 0 1 {name=l58 lab=VSS}
C {lab_pin.sym} 1520 -40 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 1440 -120 0 1 {name=l60 lab=BGDUMP}
C {lab_pin.sym} 1560 -120 0 1 {name=l61 lab=GDUMP}
N 1320 -190 1340 -190 {lab=NGDUMP}
N 1340 -190 1340 -150 {lab=NGDUMP}
N 1340 -150 1340 -120 {lab=NGDUMP}
N 1340 -120 1360 -120 {lab=NGDUMP}
N 1360 -170 1380 -170 {lab=NGDUMP}
N 1360 -170 1360 -120 {lab=NGDUMP}
N 1360 -120 1360 -70 {lab=NGDUMP}
N 1360 -70 1380 -70 {lab=NGDUMP}
N 1420 -140 1420 -120 {lab=BGDUMP}
N 1420 -120 1420 -100 {lab=BGDUMP}
N 1420 -120 1440 -120 {lab=BGDUMP}
N 1440 -120 1460 -120 {lab=BGDUMP}
N 1460 -170 1480 -170 {lab=BGDUMP}
N 1460 -170 1460 -120 {lab=BGDUMP}
N 1460 -120 1460 -70 {lab=BGDUMP}
N 1460 -70 1480 -70 {lab=BGDUMP}
N 1520 -140 1520 -120 {lab=GDUMP}
N 1520 -120 1520 -100 {lab=GDUMP}
N 1520 -120 1560 -120 {lab=GDUMP}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 -150 0 0 {name=MSON l=0.45u w=40u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1860 -150 0 1 {name=MSDUMP l=0.45u w=40u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 -150 0 1 {name=l62 lab=VSS}
C {lab_pin.sym} 1840 -150 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 1640 -150 0 0 {name=l64 lab=GON}
C {lab_pin.sym} 1920 -150 0 1 {name=l65 lab=GDUMP}
N 1640 -150 1680 -150 {lab=GON}
N 1880 -150 1920 -150 {lab=GDUMP}
N 1720 -240 1720 -180 {lab=OUT}
N 1840 -240 1840 -180 {lab=DUMP}
N 1720 -120 1720 -90 {lab=COM}
N 1720 -90 1780 -90 {lab=COM}
N 1780 -90 1840 -90 {lab=COM}
N 1840 -90 1840 -120 {lab=COM}
N 1780 -90 1780 -40 {lab=COM}
C {lab_pin.sym} 840 -150 0 0 {name=l66 lab=NGON}
C {lab_pin.sym} 1340 -150 0 0 {name=l67 lab=NGDUMP}
