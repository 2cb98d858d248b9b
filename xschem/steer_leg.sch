v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Ladder leg steering, make before break} -140 -480 0 0 0.5 0.5 {}
T {input inverter at VDDD} -100 -330 0 0 0.3 0.3 {}
T {level shifter to VDD} 260 -330 0 0 0.3 0.3 {}
T {NAND and buffer pairs: a gate falls only after the other is high} 720 -440 0 0 0.3 0.3 {}
T {steering pair} 2060 -330 0 0 0.3 0.3 {}
T {MPI twice the NMOS: the hv PMOS is weak at 1.08 V} -100 100 0 0 0.2 0.2 {}
T {MPL long and narrow, so a 1.08 V pull-down wins at ss, -40 C} 260 100 0 0 0.2 0.2 {}
T {MNR resets the latch to code 0 while VDDD is absent.} 260 125 0 0 0.2 0.2 {}
T {Both latch inputs are low then, so it fights no held code.} 260 150 0 0 0.2 0.2 {}
T {minimum logic sizes; MPD and MND drive a 40 um switch gate in 1 ns} 720 100 0 0 0.2 0.2 {}
T {OFF is one more input of the GON NAND and ON one more of the GDUMP NAND,} 720 125 0 0 0.2 0.2 {}
T {so OFF forces the leg to dump, and the dump still closes before the leg opens} 720 150 0 0 0.2 0.2 {}
T {both sides sit within millivolts, and the ladder must never see an open leg} 2060 100 0 0 0.2 0.2 {}
T {MSON leg size: Rsw 75 Ohm at slow_hot against 160 Ohm (1% of 2R)} 2060 125 0 0 0.2 0.2 {}
C {iopin.sym} -120 -420 0 0 {name=p1 lab=VDD}
C {iopin.sym} -120 -390 0 0 {name=p2 lab=VDDD}
C {iopin.sym} -120 -360 0 0 {name=p3 lab=VSS}
C {ipin.sym} -120 -150 0 0 {name=p4 lab=IN}
C {iopin.sym} 2180 -40 0 0 {name=p5 lab=COM}
C {iopin.sym} 2120 -240 3 0 {name=p6 lab=OUT}
C {iopin.sym} 2240 -240 3 0 {name=p7 lab=DUMP}
C {ipin.sym} 100 -420 0 0 {name=p8 lab=OFF}
C {ipin.sym} 100 -390 0 0 {name=p9 lab=ON}
C {ipin.sym} 100 -360 0 0 {name=p10 lab=DLO}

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
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -20 0 0 {name=MNR l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 580 -20 0 0 {name=l68 lab=DLO}
C {lab_pin.sym} 620 -20 0 1 {name=l69 lab=VSS}
C {lab_pin.sym} 620 10 0 1 {name=l70 lab=VSS}
N 480 -150 620 -150 {lab=Q}
N 620 -150 620 -50 {lab=Q}

C {sg13g2_pr/sg13_hv_pmos.sym} 820 -320 0 0 {name=MPAGON l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 820 -240 0 0 {name=MPXGON l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -240 0 0 {name=MPBGON l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 820 -140 0 0 {name=MNAGON l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 -140 0 0 {name=MNXGON l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 820 -60 0 0 {name=MNBGON l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 840 -350 0 1 {name=l20 lab=VDD}
C {lab_pin.sym} 840 -320 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 840 -240 0 1 {name=l71 lab=VDD}
C {lab_pin.sym} 1020 -270 0 1 {name=l22 lab=VDD}
C {lab_pin.sym} 1020 -240 0 1 {name=l23 lab=VDD}
C {lab_pin.sym} 840 -140 0 1 {name=l24 lab=VSS}
C {lab_pin.sym} 1020 -140 0 1 {name=l72 lab=VSS}
C {lab_pin.sym} 840 -60 0 1 {name=l25 lab=VSS}
C {lab_pin.sym} 840 -30 0 1 {name=l26 lab=VSS}
C {lab_pin.sym} 720 -230 0 0 {name=l27 lab=QB}
C {lab_pin.sym} 800 -240 0 0 {name=l73 lab=OFF}
C {lab_pin.sym} 980 -240 0 0 {name=l28 lab=GDUMP}
C {lab_pin.sym} 980 -140 0 0 {name=l74 lab=OFF}
C {lab_pin.sym} 800 -60 0 0 {name=l29 lab=GDUMP}
C {lab_pin.sym} 840 -280 0 1 {name=l75 lab=PGON}
C {lab_pin.sym} 840 -100 0 0 {name=l30 lab=SGON}
N 720 -320 800 -320 {lab=QB}
N 720 -320 720 -230 {lab=QB}
N 720 -230 720 -140 {lab=QB}
N 720 -140 800 -140 {lab=QB}
N 840 -290 840 -280 {lab=PGON}
N 840 -280 840 -270 {lab=PGON}
N 840 -210 840 -190 {lab=NGON}
N 840 -190 1020 -190 {lab=NGON}
N 1020 -190 1020 -210 {lab=NGON}
N 1020 -190 1020 -170 {lab=NGON}
N 840 -190 840 -170 {lab=NGON}
N 840 -110 840 -100 {lab=SGON}
N 840 -100 840 -90 {lab=SGON}
N 840 -100 1020 -100 {lab=SGON}
N 1020 -100 1020 -110 {lab=SGON}

C {sg13g2_pr/sg13_hv_pmos.sym} 1100 -170 0 0 {name=MPCGON l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 -70 0 0 {name=MNCGON l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -170 0 0 {name=MPDGON l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 -70 0 0 {name=MNDGON l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -200 0 1 {name=l31 lab=VDD}
C {lab_pin.sym} 1120 -170 0 1 {name=l32 lab=VDD}
C {lab_pin.sym} 1120 -70 0 1 {name=l33 lab=VSS}
C {lab_pin.sym} 1120 -40 0 1 {name=l34 lab=VSS}
C {lab_pin.sym} 1220 -200 0 1 {name=l35 lab=VDD}
C {lab_pin.sym} 1220 -170 0 1 {name=l36 lab=VDD}
C {lab_pin.sym} 1220 -70 0 1 {name=l37 lab=VSS}
C {lab_pin.sym} 1220 -40 0 1 {name=l38 lab=VSS}
C {lab_pin.sym} 1140 -120 0 1 {name=l39 lab=BGON}
C {lab_pin.sym} 1260 -120 0 1 {name=l40 lab=GON}
N 1020 -190 1040 -190 {lab=NGON}
N 1040 -190 1040 -150 {lab=NGON}
N 1040 -150 1040 -120 {lab=NGON}
N 1040 -120 1060 -120 {lab=NGON}
N 1060 -170 1080 -170 {lab=NGON}
N 1060 -170 1060 -120 {lab=NGON}
N 1060 -120 1060 -70 {lab=NGON}
N 1060 -70 1080 -70 {lab=NGON}
N 1120 -140 1120 -120 {lab=BGON}
N 1120 -120 1120 -100 {lab=BGON}
N 1120 -120 1140 -120 {lab=BGON}
N 1140 -120 1160 -120 {lab=BGON}
N 1160 -170 1180 -170 {lab=BGON}
N 1160 -170 1160 -120 {lab=BGON}
N 1160 -120 1160 -70 {lab=BGON}
N 1160 -70 1180 -70 {lab=BGON}
N 1220 -140 1220 -120 {lab=GON}
N 1220 -120 1220 -100 {lab=GON}
N 1220 -120 1260 -120 {lab=GON}
C {lab_pin.sym} 840 -190 0 0 {name=l66 lab=NGON}

C {sg13g2_pr/sg13_hv_pmos.sym} 1440 -240 0 0 {name=MPAGDUMP l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1580 -240 0 0 {name=MPBGDUMP l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1720 -240 0 0 {name=MPXGDUMP l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 -140 0 0 {name=MNAGDUMP l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 -60 0 0 {name=MNXGDUMP l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 20 0 0 {name=MNBGDUMP l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 -270 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} 1460 -240 0 1 {name=l42 lab=VDD}
C {lab_pin.sym} 1600 -270 0 1 {name=l43 lab=VDD}
C {lab_pin.sym} 1600 -240 0 1 {name=l44 lab=VDD}
C {lab_pin.sym} 1740 -270 0 1 {name=l76 lab=VDD}
C {lab_pin.sym} 1740 -240 0 1 {name=l77 lab=VDD}
C {lab_pin.sym} 1460 -140 0 1 {name=l45 lab=VSS}
C {lab_pin.sym} 1460 -60 0 1 {name=l46 lab=VSS}
C {lab_pin.sym} 1460 20 0 1 {name=l78 lab=VSS}
C {lab_pin.sym} 1460 50 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 1340 -190 0 0 {name=l48 lab=Q}
C {lab_pin.sym} 1560 -240 0 0 {name=l49 lab=GON}
C {lab_pin.sym} 1700 -240 0 0 {name=l79 lab=ON}
C {lab_pin.sym} 1420 -60 0 0 {name=l80 lab=ON}
C {lab_pin.sym} 1420 20 0 0 {name=l50 lab=GON}
C {lab_pin.sym} 1460 -100 0 1 {name=l51 lab=SGDUMP}
C {lab_pin.sym} 1460 -20 0 1 {name=l81 lab=SGDUMP2}
N 1340 -240 1420 -240 {lab=Q}
N 1340 -240 1340 -190 {lab=Q}
N 1340 -190 1340 -140 {lab=Q}
N 1340 -140 1420 -140 {lab=Q}
N 1460 -210 1460 -190 {lab=NGDUMP}
N 1460 -190 1600 -190 {lab=NGDUMP}
N 1600 -190 1600 -210 {lab=NGDUMP}
N 1600 -190 1740 -190 {lab=NGDUMP}
N 1740 -190 1740 -210 {lab=NGDUMP}
N 1460 -190 1460 -170 {lab=NGDUMP}
N 1460 -110 1460 -100 {lab=SGDUMP}
N 1460 -100 1460 -90 {lab=SGDUMP}
N 1460 -30 1460 -20 {lab=SGDUMP2}
N 1460 -20 1460 -10 {lab=SGDUMP2}

C {sg13g2_pr/sg13_hv_pmos.sym} 1800 -170 0 0 {name=MPCGDUMP l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 -70 0 0 {name=MNCGDUMP l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1900 -170 0 0 {name=MPDGDUMP l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 -70 0 0 {name=MNDGDUMP l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -200 0 1 {name=l52 lab=VDD}
C {lab_pin.sym} 1820 -170 0 1 {name=l53 lab=VDD}
C {lab_pin.sym} 1820 -70 0 1 {name=l54 lab=VSS}
C {lab_pin.sym} 1820 -40 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 1920 -200 0 1 {name=l56 lab=VDD}
C {lab_pin.sym} 1920 -170 0 1 {name=l57 lab=VDD}
C {lab_pin.sym} 1920 -70 0 1 {name=l58 lab=VSS}
C {lab_pin.sym} 1920 -40 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 1840 -120 0 1 {name=l60 lab=BGDUMP}
C {lab_pin.sym} 1960 -120 0 1 {name=l61 lab=GDUMP}
N 1740 -190 1740 -150 {lab=NGDUMP}
N 1740 -150 1740 -120 {lab=NGDUMP}
N 1740 -120 1760 -120 {lab=NGDUMP}
N 1760 -170 1780 -170 {lab=NGDUMP}
N 1760 -170 1760 -120 {lab=NGDUMP}
N 1760 -120 1760 -70 {lab=NGDUMP}
N 1760 -70 1780 -70 {lab=NGDUMP}
N 1820 -140 1820 -120 {lab=BGDUMP}
N 1820 -120 1820 -100 {lab=BGDUMP}
N 1820 -120 1840 -120 {lab=BGDUMP}
N 1840 -120 1860 -120 {lab=BGDUMP}
N 1860 -170 1880 -170 {lab=BGDUMP}
N 1860 -170 1860 -120 {lab=BGDUMP}
N 1860 -120 1860 -70 {lab=BGDUMP}
N 1860 -70 1880 -70 {lab=BGDUMP}
N 1920 -140 1920 -120 {lab=GDUMP}
N 1920 -120 1920 -100 {lab=GDUMP}
N 1920 -120 1960 -120 {lab=GDUMP}
C {lab_pin.sym} 1740 -150 0 0 {name=l67 lab=NGDUMP}

C {sg13g2_pr/sg13_hv_nmos.sym} 2100 -150 0 0 {name=MSON l=0.45u w=40u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2260 -150 0 1 {name=MSDUMP l=0.45u w=40u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -150 0 1 {name=l62 lab=VSS}
C {lab_pin.sym} 2240 -150 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 2040 -150 0 0 {name=l64 lab=GON}
C {lab_pin.sym} 2320 -150 0 1 {name=l65 lab=GDUMP}
N 2040 -150 2080 -150 {lab=GON}
N 2280 -150 2320 -150 {lab=GDUMP}
N 2120 -240 2120 -180 {lab=OUT}
N 2240 -240 2240 -180 {lab=DUMP}
N 2120 -120 2120 -90 {lab=COM}
N 2120 -90 2180 -90 {lab=COM}
N 2180 -90 2240 -90 {lab=COM}
N 2240 -90 2240 -120 {lab=COM}
N 2180 -90 2180 -40 {lab=COM}
