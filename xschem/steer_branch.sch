v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Thermometer branch steering, break before make} -140 -480 0 0 0.5 0.5 {}
T {input inverter at VDDD} -100 -330 0 0 0.3 0.3 {}
T {level shifter to VDD} 260 -330 0 0 0.3 0.3 {}
T {NOR pair: a gate rises only after the other is low} 620 -400 0 0 0.3 0.3 {}
T {steering pair and switch cascode} 1260 -330 0 0 0.3 0.3 {}
T {MPI twice the NMOS: the hv PMOS is weak at 1.08 V} -100 0 0 0 0.2 0.2 {}
T {MPL long and narrow, so a 1.08 V pull-down wins at ss, -40 C} 260 0 0 0 0.2 0.2 {}
T {MNL pulls QB down within 2 ns at slow} 260 30 0 0 0.2 0.2 {}
T {weak 1u pull-ups, strong 2u pull-downs: each NOR trips low,} 620 0 0 0 0.2 0.2 {}
T {so the conducting switch opens before the other closes} 620 30 0 0 0.2 0.2 {}
T {DUMP is VDD: an overlap would drive VDD into IOUT} 1260 80 0 0 0.2 0.2 {}
T {MSC, gate at VCS, holds COM near 1.3 V with the pin high, so the} 1260 105 0 0 0.2 0.2 {}
T {cascode keeps its gain and sees no gate-induced drain leakage} 1260 130 0 0 0.2 0.2 {}
T {MSC and MSON drop 16 mV to 23 mV at OUT 0.8 V} 1260 155 0 0 0.2 0.2 {}
C {iopin.sym} -120 -420 0 0 {name=p1 lab=VDD}
C {iopin.sym} -120 -390 0 0 {name=p2 lab=VDDD}
C {iopin.sym} -120 -360 0 0 {name=p3 lab=VSS}
C {ipin.sym} -120 -150 0 0 {name=p4 lab=IN}
C {iopin.sym} 1380 40 0 0 {name=p5 lab=COM}
C {iopin.sym} 1320 -240 3 0 {name=p6 lab=OUT}
C {iopin.sym} 1440 -240 3 0 {name=p7 lab=DUMP}
C {ipin.sym} 1240 -30 0 0 {name=p8 lab=VCS}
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
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -260 0 0 {name=MPAGON l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -180 0 0 {name=MPBGON l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 -80 0 0 {name=MNAGON l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -80 0 0 {name=MNBGON l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -290 0 1 {name=l20 lab=VDD}
C {lab_pin.sym} 720 -260 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 720 -180 0 1 {name=l22 lab=VDD}
C {lab_pin.sym} 720 -50 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 720 -80 0 1 {name=l24 lab=VSS}
C {lab_pin.sym} 820 -50 0 1 {name=l25 lab=VSS}
C {lab_pin.sym} 820 -80 0 1 {name=l26 lab=VSS}
C {lab_pin.sym} 640 -170 0 0 {name=l27 lab=QB}
C {lab_pin.sym} 680 -180 0 0 {name=l28 lab=GDUMP}
C {lab_pin.sym} 780 -80 0 0 {name=l29 lab=GDUMP}
C {lab_pin.sym} 880 -130 0 1 {name=l30 lab=GON}
N 640 -260 680 -260 {lab=QB}
N 640 -260 640 -170 {lab=QB}
N 640 -170 640 -80 {lab=QB}
N 640 -80 680 -80 {lab=QB}
N 720 -230 720 -220 {lab=SGON}
N 720 -220 720 -210 {lab=SGON}
C {lab_pin.sym} 720 -220 0 1 {name=l46 lab=SGON}
N 720 -150 720 -130 {lab=GON}
N 720 -130 720 -110 {lab=GON}
N 720 -130 820 -130 {lab=GON}
N 820 -130 820 -110 {lab=GON}
N 820 -130 880 -130 {lab=GON}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -260 0 0 {name=MPAGDUMP l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -180 0 0 {name=MPBGDUMP l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 -80 0 0 {name=MNAGDUMP l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 -80 0 0 {name=MNBGDUMP l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -290 0 1 {name=l31 lab=VDD}
C {lab_pin.sym} 1020 -260 0 1 {name=l32 lab=VDD}
C {lab_pin.sym} 1020 -180 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 1020 -50 0 1 {name=l34 lab=VSS}
C {lab_pin.sym} 1020 -80 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 1120 -50 0 1 {name=l36 lab=VSS}
C {lab_pin.sym} 1120 -80 0 1 {name=l37 lab=VSS}
C {lab_pin.sym} 940 -170 0 0 {name=l38 lab=Q}
C {lab_pin.sym} 980 -180 0 0 {name=l39 lab=GON}
C {lab_pin.sym} 1080 -80 0 0 {name=l40 lab=GON}
C {lab_pin.sym} 1180 -130 0 1 {name=l41 lab=GDUMP}
N 940 -260 980 -260 {lab=Q}
N 940 -260 940 -170 {lab=Q}
N 940 -170 940 -80 {lab=Q}
N 940 -80 980 -80 {lab=Q}
N 1020 -230 1020 -220 {lab=SGDUMP}
N 1020 -220 1020 -210 {lab=SGDUMP}
C {lab_pin.sym} 1020 -220 0 1 {name=l47 lab=SGDUMP}
N 1020 -150 1020 -130 {lab=GDUMP}
N 1020 -130 1020 -110 {lab=GDUMP}
N 1020 -130 1120 -130 {lab=GDUMP}
N 1120 -130 1120 -110 {lab=GDUMP}
N 1120 -130 1180 -130 {lab=GDUMP}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 -150 0 0 {name=MSON l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1460 -150 0 1 {name=MSDUMP l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -150 0 1 {name=l42 lab=VSS}
C {lab_pin.sym} 1440 -150 0 0 {name=l43 lab=VSS}
C {lab_pin.sym} 1240 -150 0 0 {name=l44 lab=GON}
C {lab_pin.sym} 1520 -150 0 1 {name=l45 lab=GDUMP}
N 1240 -150 1280 -150 {lab=GON}
N 1480 -150 1520 -150 {lab=GDUMP}
N 1320 -240 1320 -180 {lab=OUT}
N 1440 -240 1440 -180 {lab=DUMP}
N 1320 -120 1320 -90 {lab=COMI}
N 1320 -90 1380 -90 {lab=COMI}
N 1380 -90 1440 -90 {lab=COMI}
N 1440 -90 1440 -120 {lab=COMI}
N 1380 -90 1380 -60 {lab=COMI}
C {lab_pin.sym} 1410 -90 3 0 {name=l48 lab=COMI}
C {sg13g2_pr/sg13_hv_nmos.sym} 1360 -30 0 0 {name=MSC l=0.45u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 -30 0 1 {name=l49 lab=VSS}
N 1240 -30 1340 -30 {lab=VCS}
N 1380 0 1380 40 {lab=COM}
