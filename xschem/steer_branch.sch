v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Thermometer branch steering, break before make} -140 -480 0 0 0.5 0.5 {}
T {input inverter at VDDD} -100 -330 0 0 0.3 0.3 {}
T {level shifter to VDD} 260 -330 0 0 0.3 0.3 {}
T {NOR pair with OFF: a gate rises only after the other is low} 700 -400 0 0 0.3 0.3 {}
T {steering pair and switch cascode} 1980 -330 0 0 0.3 0.3 {}
T {MPI twice the NMOS: the hv PMOS is weak at 1.08 V} -100 100 0 0 0.2 0.2 {}
T {MPL long and narrow, so a 1.08 V pull-down wins at ss, -40 C} 260 100 0 0 0.2 0.2 {}
T {MNL pulls QB down within 2 ns at slow} 260 125 0 0 0.2 0.2 {}
T {MNR resets the latch to code 0 while VDDD is absent.} 260 150 0 0 0.2 0.2 {}
T {Both latch inputs are low then, so it fights no held code.} 260 175 0 0 0.2 0.2 {}
T {weak 1u pull-ups, strong 2u pull-downs: each NOR trips low,} 700 100 0 0 0.2 0.2 {}
T {so the conducting switch opens before the other closes} 700 125 0 0 0.2 0.2 {}
T {OFF, a third input of both NORs, holds both switches open} 700 150 0 0 0.2 0.2 {}
T {DUMP is VDD: an overlap would drive VDD into IOUT} 1980 80 0 0 0.2 0.2 {}
T {MSC, gate at VCS, holds COM near 1.3 V with the pin high, so the} 1980 105 0 0 0.2 0.2 {}
T {cascode keeps its gain and sees no gate-induced drain leakage} 1980 130 0 0 0.2 0.2 {}
T {MSC and MSON drop 16 mV to 23 mV at OUT 0.8 V} 1980 155 0 0 0.2 0.2 {}
C {iopin.sym} -120 -420 0 0 {name=p1 lab=VDD}
C {iopin.sym} -120 -390 0 0 {name=p2 lab=VDDD}
C {iopin.sym} -120 -360 0 0 {name=p3 lab=VSS}
C {ipin.sym} -120 -150 0 0 {name=p4 lab=IN}
C {iopin.sym} 2100 40 0 0 {name=p5 lab=COM}
C {iopin.sym} 2040 -240 3 0 {name=p6 lab=OUT}
C {iopin.sym} 2160 -240 3 0 {name=p7 lab=DUMP}
C {ipin.sym} 1960 -30 0 0 {name=p8 lab=VCS}
C {ipin.sym} 100 -420 0 0 {name=p9 lab=OFF}
C {ipin.sym} 100 -390 0 0 {name=p10 lab=DLO}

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

C {sg13g2_pr/sg13_hv_pmos.sym} 820 -260 0 0 {name=MPAGON l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 820 -180 0 0 {name=MPCGON l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 820 -100 0 0 {name=MPBGON l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 820 0 0 0 {name=MNAGON l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 980 0 0 0 {name=MNBGON l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1140 0 0 0 {name=MNCGON l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 840 -290 0 1 {name=l20 lab=VDD}
C {lab_pin.sym} 840 -260 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 840 -180 0 1 {name=l22 lab=VDD}
C {lab_pin.sym} 840 -100 0 1 {name=l71 lab=VDD}
C {lab_pin.sym} 840 30 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 840 0 0 1 {name=l24 lab=VSS}
C {lab_pin.sym} 1000 30 0 1 {name=l25 lab=VSS}
C {lab_pin.sym} 1000 0 0 1 {name=l26 lab=VSS}
C {lab_pin.sym} 1160 30 0 1 {name=l72 lab=VSS}
C {lab_pin.sym} 1160 0 0 1 {name=l73 lab=VSS}
C {lab_pin.sym} 700 -130 0 0 {name=l27 lab=QB}
C {lab_pin.sym} 800 -180 0 0 {name=l74 lab=OFF}
C {lab_pin.sym} 800 -100 0 0 {name=l28 lab=GDUMP}
C {lab_pin.sym} 960 0 0 0 {name=l29 lab=GDUMP}
C {lab_pin.sym} 1120 0 0 0 {name=l75 lab=OFF}
C {lab_pin.sym} 1220 -50 0 1 {name=l30 lab=GON}
N 700 -260 800 -260 {lab=QB}
N 700 -260 700 -130 {lab=QB}
N 700 -130 700 0 {lab=QB}
N 700 0 800 0 {lab=QB}
N 840 -230 840 -220 {lab=SGON}
N 840 -220 840 -210 {lab=SGON}
C {lab_pin.sym} 840 -220 0 1 {name=l46 lab=SGON}
N 840 -150 840 -140 {lab=SGON2}
N 840 -140 840 -130 {lab=SGON2}
C {lab_pin.sym} 840 -140 0 1 {name=l76 lab=SGON2}
N 840 -70 840 -50 {lab=GON}
N 840 -50 840 -30 {lab=GON}
N 840 -50 1000 -50 {lab=GON}
N 1000 -50 1000 -30 {lab=GON}
N 1000 -50 1160 -50 {lab=GON}
N 1160 -50 1160 -30 {lab=GON}
N 1160 -50 1220 -50 {lab=GON}

C {sg13g2_pr/sg13_hv_pmos.sym} 1420 -260 0 0 {name=MPAGDUMP l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1420 -180 0 0 {name=MPCGDUMP l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1420 -100 0 0 {name=MPBGDUMP l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1420 0 0 0 {name=MNAGDUMP l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1580 0 0 0 {name=MNBGDUMP l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1740 0 0 0 {name=MNCGDUMP l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1440 -290 0 1 {name=l31 lab=VDD}
C {lab_pin.sym} 1440 -260 0 1 {name=l32 lab=VDD}
C {lab_pin.sym} 1440 -180 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 1440 -100 0 1 {name=l77 lab=VDD}
C {lab_pin.sym} 1440 30 0 1 {name=l34 lab=VSS}
C {lab_pin.sym} 1440 0 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 1600 30 0 1 {name=l36 lab=VSS}
C {lab_pin.sym} 1600 0 0 1 {name=l37 lab=VSS}
C {lab_pin.sym} 1760 30 0 1 {name=l78 lab=VSS}
C {lab_pin.sym} 1760 0 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 1300 -130 0 0 {name=l38 lab=Q}
C {lab_pin.sym} 1400 -180 0 0 {name=l80 lab=OFF}
C {lab_pin.sym} 1400 -100 0 0 {name=l39 lab=GON}
C {lab_pin.sym} 1560 0 0 0 {name=l40 lab=GON}
C {lab_pin.sym} 1720 0 0 0 {name=l81 lab=OFF}
C {lab_pin.sym} 1820 -50 0 1 {name=l41 lab=GDUMP}
N 1300 -260 1400 -260 {lab=Q}
N 1300 -260 1300 -130 {lab=Q}
N 1300 -130 1300 0 {lab=Q}
N 1300 0 1400 0 {lab=Q}
N 1440 -230 1440 -220 {lab=SGDUMP}
N 1440 -220 1440 -210 {lab=SGDUMP}
C {lab_pin.sym} 1440 -220 0 1 {name=l47 lab=SGDUMP}
N 1440 -150 1440 -140 {lab=SGDUMP2}
N 1440 -140 1440 -130 {lab=SGDUMP2}
C {lab_pin.sym} 1440 -140 0 1 {name=l82 lab=SGDUMP2}
N 1440 -70 1440 -50 {lab=GDUMP}
N 1440 -50 1440 -30 {lab=GDUMP}
N 1440 -50 1600 -50 {lab=GDUMP}
N 1600 -50 1600 -30 {lab=GDUMP}
N 1600 -50 1760 -50 {lab=GDUMP}
N 1760 -50 1760 -30 {lab=GDUMP}
N 1760 -50 1820 -50 {lab=GDUMP}

C {sg13g2_pr/sg13_hv_nmos.sym} 2020 -150 0 0 {name=MSON l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2180 -150 0 1 {name=MSDUMP l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2040 -150 0 1 {name=l42 lab=VSS}
C {lab_pin.sym} 2160 -150 0 0 {name=l43 lab=VSS}
C {lab_pin.sym} 1960 -150 0 0 {name=l44 lab=GON}
C {lab_pin.sym} 2240 -150 0 1 {name=l45 lab=GDUMP}
N 1960 -150 2000 -150 {lab=GON}
N 2200 -150 2240 -150 {lab=GDUMP}
N 2040 -240 2040 -180 {lab=OUT}
N 2160 -240 2160 -180 {lab=DUMP}
N 2040 -120 2040 -90 {lab=COMI}
N 2040 -90 2100 -90 {lab=COMI}
N 2100 -90 2160 -90 {lab=COMI}
N 2160 -90 2160 -120 {lab=COMI}
N 2100 -90 2100 -60 {lab=COMI}
C {lab_pin.sym} 2130 -90 3 0 {name=l48 lab=COMI}
C {sg13g2_pr/sg13_hv_nmos.sym} 2080 -30 0 0 {name=MSC l=0.45u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 -30 0 1 {name=l49 lab=VSS}
N 1960 -30 2060 -30 {lab=VCS}
N 2100 0 2100 40 {lab=COM}
