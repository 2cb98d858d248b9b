v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Written by python3 -m xschem.generate (make schematics) from xschem/generate/steer_branch.py. Edit that file, not this sheet.} -400 -260 0 0 0.2 0.2 {}
T {Thermometer branch steering, break before make} -400 -220 0 0 0.5 0.5 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 40 0 0 {name=p2 lab=VDDD}
C {iopin.sym} -400 80 0 0 {name=p3 lab=VSS}
C {ipin.sym} -400 120 0 0 {name=p4 lab=IN}
C {iopin.sym} -400 160 0 0 {name=p5 lab=COM}
C {iopin.sym} -400 200 0 0 {name=p6 lab=OUT}
C {iopin.sym} -400 240 0 0 {name=p7 lab=DUMP}
T {input inverter at VDDD} 0 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MPI l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=p8 lab=VDDD}
C {lab_pin.sym} -20 0 0 0 {name=p9 lab=IN}
C {lab_pin.sym} 20 30 0 1 {name=p10 lab=INB}
C {lab_pin.sym} 20 0 0 1 {name=p11 lab=VDDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 160 0 0 {name=MNI l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 130 0 1 {name=p12 lab=INB}
C {lab_pin.sym} -20 160 0 0 {name=p13 lab=IN}
C {lab_pin.sym} 20 190 0 1 {name=p14 lab=VSS}
C {lab_pin.sym} 20 160 0 1 {name=p15 lab=VSS}
T {MPI: twice the NMOS, hv PMOS is weak at 1.08 V} 0 220 0 0 0.2 0.2 {}
T {level shifter, VDDD to VDD} 0 330 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 410 0 0 {name=MPL1 l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 380 0 1 {name=p16 lab=VDD}
C {lab_pin.sym} -20 410 0 0 {name=p17 lab=Q}
C {lab_pin.sym} 20 440 0 1 {name=p18 lab=QB}
C {lab_pin.sym} 20 410 0 1 {name=p19 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 570 0 0 {name=MPL2 l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 540 0 1 {name=p20 lab=VDD}
C {lab_pin.sym} -20 570 0 0 {name=p21 lab=QB}
C {lab_pin.sym} 20 600 0 1 {name=p22 lab=Q}
C {lab_pin.sym} 20 570 0 1 {name=p23 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 350 410 0 0 {name=MNL1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 370 380 0 1 {name=p24 lab=QB}
C {lab_pin.sym} 330 410 0 0 {name=p25 lab=IN}
C {lab_pin.sym} 370 440 0 1 {name=p26 lab=VSS}
C {lab_pin.sym} 370 410 0 1 {name=p27 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 350 570 0 0 {name=MNL2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 370 540 0 1 {name=p28 lab=Q}
C {lab_pin.sym} 330 570 0 0 {name=p29 lab=INB}
C {lab_pin.sym} 370 600 0 1 {name=p30 lab=VSS}
C {lab_pin.sym} 370 570 0 1 {name=p31 lab=VSS}
T {MPL1: long and narrow, so a 1.08 V pull-down wins at ss -40 C} 0 630 0 0 0.2 0.2 {}
T {MNL1: pulls QB down within 2 ns at slow} 350 660 0 0 0.2 0.2 {}
T {NOR pair, a gate rises only after the other gate is low} 0 770 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 850 0 0 {name=MPAGON l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 820 0 1 {name=p32 lab=VDD}
C {lab_pin.sym} -20 850 0 0 {name=p33 lab=QB}
C {lab_pin.sym} 20 880 0 1 {name=p34 lab=SGON}
C {lab_pin.sym} 20 850 0 1 {name=p35 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1010 0 0 {name=MPBGON l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 980 0 1 {name=p36 lab=SGON}
C {lab_pin.sym} -20 1010 0 0 {name=p37 lab=GDUMP}
C {lab_pin.sym} 20 1040 0 1 {name=p38 lab=GON}
C {lab_pin.sym} 20 1010 0 1 {name=p39 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 350 850 0 0 {name=MNAGON l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 370 820 0 1 {name=p40 lab=GON}
C {lab_pin.sym} 330 850 0 0 {name=p41 lab=QB}
C {lab_pin.sym} 370 880 0 1 {name=p42 lab=VSS}
C {lab_pin.sym} 370 850 0 1 {name=p43 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 350 1010 0 0 {name=MNBGON l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 370 980 0 1 {name=p44 lab=GON}
C {lab_pin.sym} 330 1010 0 0 {name=p45 lab=GDUMP}
C {lab_pin.sym} 370 1040 0 1 {name=p46 lab=VSS}
C {lab_pin.sym} 370 1010 0 1 {name=p47 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 850 0 0 {name=MPAGDUMP l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 720 820 0 1 {name=p48 lab=VDD}
C {lab_pin.sym} 680 850 0 0 {name=p49 lab=Q}
C {lab_pin.sym} 720 880 0 1 {name=p50 lab=SGDUMP}
C {lab_pin.sym} 720 850 0 1 {name=p51 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 1010 0 0 {name=MPBGDUMP l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 720 980 0 1 {name=p52 lab=SGDUMP}
C {lab_pin.sym} 680 1010 0 0 {name=p53 lab=GON}
C {lab_pin.sym} 720 1040 0 1 {name=p54 lab=GDUMP}
C {lab_pin.sym} 720 1010 0 1 {name=p55 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1050 850 0 0 {name=MNAGDUMP l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1070 820 0 1 {name=p56 lab=GDUMP}
C {lab_pin.sym} 1030 850 0 0 {name=p57 lab=Q}
C {lab_pin.sym} 1070 880 0 1 {name=p58 lab=VSS}
C {lab_pin.sym} 1070 850 0 1 {name=p59 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1050 1010 0 0 {name=MNBGDUMP l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1070 980 0 1 {name=p60 lab=GDUMP}
C {lab_pin.sym} 1030 1010 0 0 {name=p61 lab=GON}
C {lab_pin.sym} 1070 1040 0 1 {name=p62 lab=VSS}
C {lab_pin.sym} 1070 1010 0 1 {name=p63 lab=VSS}
T {MPAGON: weak pull-up, so the NOR trips low and rises late} 0 1070 0 0 0.2 0.2 {}
T {MNAGON: strong pull-down, the switch opens first} 350 1100 0 0 0.2 0.2 {}
T {steering pair} 0 1210 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1290 0 0 {name=MSON l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1260 0 1 {name=p64 lab=OUT}
C {lab_pin.sym} -20 1290 0 0 {name=p65 lab=GON}
C {lab_pin.sym} 20 1320 0 1 {name=p66 lab=COM}
C {lab_pin.sym} 20 1290 0 1 {name=p67 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 350 1290 0 0 {name=MSDUMP l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 370 1260 0 1 {name=p68 lab=DUMP}
C {lab_pin.sym} 330 1290 0 0 {name=p69 lab=GDUMP}
C {lab_pin.sym} 370 1320 0 1 {name=p70 lab=COM}
C {lab_pin.sym} 370 1290 0 1 {name=p71 lab=VSS}
T {MSON: 10 mV at OUT 0.8 V, saturated cascode at VDD-0.8 V} 0 1350 0 0 0.2 0.2 {}
