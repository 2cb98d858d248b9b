v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Power control} -200 -1700 0 0 0.5 0.5 {}
C {iopin.sym} -200 -1600 0 0 {name=p1 lab=VDD}
C {iopin.sym} -200 -1570 0 0 {name=p2 lab=VDDD}
C {iopin.sym} -200 -1540 0 0 {name=p3 lab=VSS}
C {ipin.sym} 0 -1000 0 0 {name=p4 lab=EN}
C {ipin.sym} 1860 -740 0 0 {name=p5 lab=VBN}
C {ipin.sym} -200 -1480 0 0 {name=p6 lab=VBP}
C {opin.sym} 1660 590 0 0 {name=p7 lab=OFF}
C {opin.sym} 1440 460 0 0 {name=p8 lab=ON}
C {opin.sym} 1660 -790 0 0 {name=p9 lab=DLO}
C {opin.sym} 2780 670 0 0 {name=p10 lab=OK_R}
C {opin.sym} 1040 590 0 0 {name=p11 lab=OFF_G}
C {opin.sym} 1720 0 0 0 {name=p12 lab=OFF_H}
C {opin.sym} 2120 140 0 0 {name=p13 lab=OFF_B}
C {opin.sym} 2320 0 0 0 {name=p14 lab=OK_B}

T {EN input inverter at VDDD} -40 -1150 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 -1050 0 0 {name=MPE l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 -950 0 0 {name=MNE l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -1080 0 1 {name=l1 lab=VDDD}
C {lab_pin.sym} 120 -1050 0 1 {name=l2 lab=VDDD}
C {lab_pin.sym} 120 -950 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 120 -920 0 1 {name=l4 lab=VSS}
C {lab_pin.sym} 200 -1000 0 1 {name=l5 lab=ENB}
N 0 -1000 60 -1000 {lab=EN}
N 60 -1050 60 -1000 {lab=EN}
N 60 -1000 60 -950 {lab=EN}
N 60 -1050 80 -1050 {lab=EN}
N 60 -950 80 -950 {lab=EN}
N 120 -1020 120 -1000 {lab=ENB}
N 120 -1000 120 -980 {lab=ENB}
N 120 -1000 200 -1000 {lab=ENB}
T {MPE twice the NMOS: the hv PMOS is weak at low VDDD} -40 -860 0 0 0.2 0.2 {}

T {EN level shifter, reset by DLO} 300 -1150 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -1050 0 0 {name=MPL1 l=8u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -1050 0 1 {name=MPL2 l=8u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -950 0 0 {name=MNL1 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -950 0 1 {name=MNL2 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 -900 0 0 {name=MNRE l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -1080 0 1 {name=l6 lab=VDD}
C {lab_pin.sym} 420 -1050 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} 580 -1080 0 0 {name=l8 lab=VDD}
C {lab_pin.sym} 580 -1050 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 420 -920 0 1 {name=l10 lab=VSS}
C {lab_pin.sym} 420 -950 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 580 -920 0 0 {name=l12 lab=VSS}
C {lab_pin.sym} 580 -950 0 0 {name=l13 lab=VSS}
C {lab_pin.sym} 720 -900 0 1 {name=l14 lab=VSS}
C {lab_pin.sym} 720 -870 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 380 -1050 0 0 {name=l16 lab=EL}
C {lab_pin.sym} 620 -1050 0 1 {name=l17 lab=ELB}
C {lab_pin.sym} 380 -950 0 0 {name=l18 lab=EN}
C {lab_pin.sym} 620 -950 0 1 {name=l19 lab=ENB}
C {lab_pin.sym} 680 -900 0 0 {name=l20 lab=DLO}
C {lab_pin.sym} 460 -1000 0 1 {name=l21 lab=ELB}
C {lab_pin.sym} 780 -1000 0 1 {name=l22 lab=EL}
N 420 -1020 420 -1000 {lab=ELB}
N 420 -1000 420 -980 {lab=ELB}
N 420 -1000 460 -1000 {lab=ELB}
N 580 -1020 580 -1000 {lab=EL}
N 580 -1000 580 -980 {lab=EL}
N 580 -1000 720 -1000 {lab=EL}
N 720 -1000 720 -930 {lab=EL}
N 720 -1000 780 -1000 {lab=EL}
T {MPL 0.5/8 um, weak, so EN flips the latch near 0.7 V of VDDD} 300 -800 0 0 0.2 0.2 {}
T {MNRE holds EL low while VDDD is absent, so the latch powers up in OFF} 300 -775 0 0 0.2 0.2 {}

T {VDDD detector} 900 -1500 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -1400 0 0 {name=MU8 l=50u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -1320 0 0 {name=MU7 l=50u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -1240 0 0 {name=MU6 l=50u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -1160 0 0 {name=MU5 l=50u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -1080 0 0 {name=MU4 l=50u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -1000 0 0 {name=MU3 l=50u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -920 0 0 {name=MU2 l=50u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -840 0 0 {name=MU1 l=50u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 -740 0 0 {name=MND l=1.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -1430 0 1 {name=l23 lab=VDD}
C {lab_pin.sym} 1020 -1400 0 1 {name=l24 lab=VDD}
C {lab_pin.sym} 1020 -1320 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 1020 -1240 0 1 {name=l26 lab=VDD}
C {lab_pin.sym} 1020 -1160 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} 1020 -1080 0 1 {name=l28 lab=VDD}
C {lab_pin.sym} 1020 -1000 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} 1020 -920 0 1 {name=l30 lab=VDD}
C {lab_pin.sym} 1020 -840 0 1 {name=l31 lab=VDD}
C {lab_pin.sym} 1020 -740 0 1 {name=l32 lab=VSS}
C {lab_pin.sym} 1020 -710 0 1 {name=l33 lab=VSS}
C {lab_pin.sym} 980 -740 0 0 {name=l34 lab=VDDD}
C {lab_pin.sym} 960 -1400 0 0 {name=l35 lab=VSS}
N 960 -1400 980 -1400 {lab=VSS}
N 960 -1320 980 -1320 {lab=VSS}
N 960 -1240 980 -1240 {lab=VSS}
N 960 -1160 980 -1160 {lab=VSS}
N 960 -1080 980 -1080 {lab=VSS}
N 960 -1000 980 -1000 {lab=VSS}
N 960 -920 980 -920 {lab=VSS}
N 960 -840 980 -840 {lab=VSS}
N 960 -1400 960 -1320 {lab=VSS}
N 960 -1320 960 -1240 {lab=VSS}
N 960 -1240 960 -1160 {lab=VSS}
N 960 -1160 960 -1080 {lab=VSS}
N 960 -1080 960 -1000 {lab=VSS}
N 960 -1000 960 -920 {lab=VSS}
N 960 -920 960 -840 {lab=VSS}
N 1020 -1370 1020 -1360 {lab=U7}
N 1020 -1360 1020 -1350 {lab=U7}
N 1020 -1290 1020 -1280 {lab=U6}
N 1020 -1280 1020 -1270 {lab=U6}
N 1020 -1210 1020 -1200 {lab=U5}
N 1020 -1200 1020 -1190 {lab=U5}
N 1020 -1130 1020 -1120 {lab=U4}
N 1020 -1120 1020 -1110 {lab=U4}
N 1020 -1050 1020 -1040 {lab=U3}
N 1020 -1040 1020 -1030 {lab=U3}
N 1020 -970 1020 -960 {lab=U2}
N 1020 -960 1020 -950 {lab=U2}
N 1020 -890 1020 -880 {lab=U1}
N 1020 -880 1020 -870 {lab=U1}
C {lab_pin.sym} 1020 -1360 0 1 {name=l36 lab=U7}
C {lab_pin.sym} 1020 -1280 0 1 {name=l37 lab=U6}
C {lab_pin.sym} 1020 -1200 0 1 {name=l38 lab=U5}
C {lab_pin.sym} 1020 -1120 0 1 {name=l39 lab=U4}
C {lab_pin.sym} 1020 -1040 0 1 {name=l40 lab=U3}
C {lab_pin.sym} 1020 -960 0 1 {name=l41 lab=U2}
C {lab_pin.sym} 1020 -880 0 1 {name=l42 lab=U1}
N 1020 -810 1020 -790 {lab=DB}
N 1020 -790 1020 -770 {lab=DB}
N 1020 -790 1220 -790 {lab=DB}
N 1220 -810 1220 -790 {lab=DB}
N 1220 -790 1300 -790 {lab=DB}
N 1300 -790 1360 -790 {lab=DB}
C {lab_pin.sym} 1300 -790 1 0 {name=l43 lab=DB}

C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -1000 0 0 {name=MH3 l=50u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -920 0 0 {name=MH2 l=50u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -840 0 0 {name=MH1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -1030 0 1 {name=l44 lab=VDD}
C {lab_pin.sym} 1220 -1000 0 1 {name=l45 lab=VDD}
C {lab_pin.sym} 1220 -920 0 1 {name=l46 lab=VDD}
C {lab_pin.sym} 1220 -840 0 1 {name=l47 lab=VDD}
C {lab_pin.sym} 1160 -1000 0 0 {name=l48 lab=VSS}
C {lab_pin.sym} 1180 -840 0 0 {name=l49 lab=DBB}
N 1160 -1000 1180 -1000 {lab=VSS}
N 1160 -920 1180 -920 {lab=VSS}
N 1160 -1000 1160 -920 {lab=VSS}
N 1220 -970 1220 -960 {lab=H2}
N 1220 -960 1220 -950 {lab=H2}
N 1220 -890 1220 -880 {lab=H1}
N 1220 -880 1220 -870 {lab=H1}
C {lab_pin.sym} 1220 -960 0 1 {name=l50 lab=H2}
C {lab_pin.sym} 1220 -880 0 1 {name=l51 lab=H1}

C {sg13g2_pr/sg13_hv_pmos.sym} 1400 -840 0 0 {name=MPD1 l=4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 -740 0 0 {name=MND1 l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 -840 0 0 {name=MPD2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 -740 0 0 {name=MND2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -870 0 1 {name=l52 lab=VDD}
C {lab_pin.sym} 1420 -840 0 1 {name=l53 lab=VDD}
C {lab_pin.sym} 1420 -740 0 1 {name=l54 lab=VSS}
C {lab_pin.sym} 1420 -710 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 1580 -870 0 1 {name=l56 lab=VDD}
C {lab_pin.sym} 1580 -840 0 1 {name=l57 lab=VDD}
C {lab_pin.sym} 1580 -740 0 1 {name=l58 lab=VSS}
C {lab_pin.sym} 1580 -710 0 1 {name=l59 lab=VSS}
N 1360 -840 1380 -840 {lab=DB}
N 1360 -740 1380 -740 {lab=DB}
N 1360 -840 1360 -790 {lab=DB}
N 1360 -790 1360 -740 {lab=DB}
N 1420 -810 1420 -790 {lab=DBB}
N 1420 -790 1420 -770 {lab=DBB}
N 1420 -790 1480 -790 {lab=DBB}
N 1480 -790 1520 -790 {lab=DBB}
C {lab_pin.sym} 1480 -790 1 0 {name=l60 lab=DBB}
N 1520 -840 1540 -840 {lab=DBB}
N 1520 -740 1540 -740 {lab=DBB}
N 1520 -840 1520 -790 {lab=DBB}
N 1520 -790 1520 -740 {lab=DBB}
N 1580 -810 1580 -790 {lab=DLO}
N 1580 -790 1580 -770 {lab=DLO}
N 1580 -790 1660 -790 {lab=DLO}
T {MND reads VDDD against eight 50 um PMOS in series, a pull-up of about 0.1 uA,} 900 -600 0 0 0.2 0.2 {}
T {so the detectors draw little in standby. VDDD reads present once MND pulls DB low.} 900 -575 0 0 0.2 0.2 {}
T {MH1 to MH3 add a second pull-up while VDDD reads absent, for hysteresis.} 900 -550 0 0 0.2 0.2 {}
T {MPD1 and MND1 are long, so a slow DB edge draws little through them.} 900 -525 0 0 0.2 0.2 {}

T {bias detector} 1840 -1500 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 -1400 0 0 {name=MB8 l=50u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 -1320 0 0 {name=MB7 l=50u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 -1240 0 0 {name=MB6 l=50u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 -1160 0 0 {name=MB5 l=50u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 -1080 0 0 {name=MB4 l=50u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 -1000 0 0 {name=MB3 l=50u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 -920 0 0 {name=MB2 l=50u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 -840 0 0 {name=MB1 l=50u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 -740 0 0 {name=MNB l=8u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -1430 0 1 {name=l61 lab=VDD}
C {lab_pin.sym} 2020 -1400 0 1 {name=l62 lab=VDD}
C {lab_pin.sym} 2020 -1320 0 1 {name=l63 lab=VDD}
C {lab_pin.sym} 2020 -1240 0 1 {name=l64 lab=VDD}
C {lab_pin.sym} 2020 -1160 0 1 {name=l65 lab=VDD}
C {lab_pin.sym} 2020 -1080 0 1 {name=l66 lab=VDD}
C {lab_pin.sym} 2020 -1000 0 1 {name=l67 lab=VDD}
C {lab_pin.sym} 2020 -920 0 1 {name=l68 lab=VDD}
C {lab_pin.sym} 2020 -840 0 1 {name=l69 lab=VDD}
C {lab_pin.sym} 2020 -740 0 1 {name=l70 lab=VSS}
C {lab_pin.sym} 2020 -710 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 1960 -1400 0 0 {name=l72 lab=VSS}
N 1860 -740 1980 -740 {lab=VBN}
N 1960 -1400 1980 -1400 {lab=VSS}
N 1960 -1320 1980 -1320 {lab=VSS}
N 1960 -1240 1980 -1240 {lab=VSS}
N 1960 -1160 1980 -1160 {lab=VSS}
N 1960 -1080 1980 -1080 {lab=VSS}
N 1960 -1000 1980 -1000 {lab=VSS}
N 1960 -920 1980 -920 {lab=VSS}
N 1960 -840 1980 -840 {lab=VSS}
N 1960 -1400 1960 -1320 {lab=VSS}
N 1960 -1320 1960 -1240 {lab=VSS}
N 1960 -1240 1960 -1160 {lab=VSS}
N 1960 -1160 1960 -1080 {lab=VSS}
N 1960 -1080 1960 -1000 {lab=VSS}
N 1960 -1000 1960 -920 {lab=VSS}
N 1960 -920 1960 -840 {lab=VSS}
N 2020 -1370 2020 -1360 {lab=B7}
N 2020 -1360 2020 -1350 {lab=B7}
N 2020 -1290 2020 -1280 {lab=B6}
N 2020 -1280 2020 -1270 {lab=B6}
N 2020 -1210 2020 -1200 {lab=B5}
N 2020 -1200 2020 -1190 {lab=B5}
N 2020 -1130 2020 -1120 {lab=B4}
N 2020 -1120 2020 -1110 {lab=B4}
N 2020 -1050 2020 -1040 {lab=B3}
N 2020 -1040 2020 -1030 {lab=B3}
N 2020 -970 2020 -960 {lab=B2}
N 2020 -960 2020 -950 {lab=B2}
N 2020 -890 2020 -880 {lab=B1}
N 2020 -880 2020 -870 {lab=B1}
C {lab_pin.sym} 2020 -1360 0 1 {name=l73 lab=B7}
C {lab_pin.sym} 2020 -1280 0 1 {name=l74 lab=B6}
C {lab_pin.sym} 2020 -1200 0 1 {name=l75 lab=B5}
C {lab_pin.sym} 2020 -1120 0 1 {name=l76 lab=B4}
C {lab_pin.sym} 2020 -1040 0 1 {name=l77 lab=B3}
C {lab_pin.sym} 2020 -960 0 1 {name=l78 lab=B2}
C {lab_pin.sym} 2020 -880 0 1 {name=l79 lab=B1}
N 2020 -810 2020 -790 {lab=BB}
N 2020 -790 2020 -770 {lab=BB}
N 2020 -790 2100 -790 {lab=BB}
N 2100 -790 2160 -790 {lab=BB}
C {lab_pin.sym} 2100 -790 1 0 {name=l80 lab=BB}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 -840 0 0 {name=MPB1 l=4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 -740 0 0 {name=MNB1 l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 -870 0 1 {name=l81 lab=VDD}
C {lab_pin.sym} 2220 -840 0 1 {name=l82 lab=VDD}
C {lab_pin.sym} 2220 -740 0 1 {name=l83 lab=VSS}
C {lab_pin.sym} 2220 -710 0 1 {name=l84 lab=VSS}
C {lab_pin.sym} 2300 -790 0 1 {name=l85 lab=BBB}
N 2160 -840 2180 -840 {lab=BB}
N 2160 -740 2180 -740 {lab=BB}
N 2160 -840 2160 -790 {lab=BB}
N 2160 -790 2160 -740 {lab=BB}
N 2220 -810 2220 -790 {lab=BBB}
N 2220 -790 2220 -770 {lab=BBB}
N 2220 -790 2300 -790 {lab=BBB}
T {MNB, 1/8 um at VBN, against the same weak pull-up:} 1840 -600 0 0 0.2 0.2 {}
T {the bias reads present once the reference current flows.} 1840 -575 0 0 0.2 0.2 {}

T {OFF0 = NAND(EL, DBB, BBB)} 2480 -1000 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2520 -900 0 0 {name=MPN1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2660 -900 0 0 {name=MPN2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 -900 0 0 {name=MPN3 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2520 -800 0 0 {name=MNN1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2520 -720 0 0 {name=MNN2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2520 -640 0 0 {name=MNN3 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2540 -930 0 1 {name=l86 lab=VDD}
C {lab_pin.sym} 2540 -900 0 1 {name=l87 lab=VDD}
C {lab_pin.sym} 2680 -930 0 1 {name=l88 lab=VDD}
C {lab_pin.sym} 2680 -900 0 1 {name=l89 lab=VDD}
C {lab_pin.sym} 2820 -930 0 1 {name=l90 lab=VDD}
C {lab_pin.sym} 2820 -900 0 1 {name=l91 lab=VDD}
C {lab_pin.sym} 2540 -800 0 1 {name=l92 lab=VSS}
C {lab_pin.sym} 2540 -720 0 1 {name=l93 lab=VSS}
C {lab_pin.sym} 2540 -640 0 1 {name=l94 lab=VSS}
C {lab_pin.sym} 2540 -610 0 1 {name=l95 lab=VSS}
C {lab_pin.sym} 2500 -900 0 0 {name=l96 lab=EL}
C {lab_pin.sym} 2640 -900 0 0 {name=l97 lab=DBB}
C {lab_pin.sym} 2780 -900 0 0 {name=l98 lab=BBB}
C {lab_pin.sym} 2500 -800 0 0 {name=l99 lab=EL}
C {lab_pin.sym} 2500 -720 0 0 {name=l100 lab=DBB}
C {lab_pin.sym} 2500 -640 0 0 {name=l101 lab=BBB}
C {lab_pin.sym} 2900 -850 0 1 {name=l102 lab=OFF0}
N 2540 -870 2540 -850 {lab=OFF0}
N 2680 -870 2680 -850 {lab=OFF0}
N 2820 -870 2820 -850 {lab=OFF0}
N 2540 -850 2680 -850 {lab=OFF0}
N 2680 -850 2820 -850 {lab=OFF0}
N 2820 -850 2900 -850 {lab=OFF0}
N 2540 -850 2540 -830 {lab=OFF0}
N 2540 -770 2540 -760 {lab=N1}
N 2540 -760 2540 -750 {lab=N1}
N 2540 -690 2540 -680 {lab=N2}
N 2540 -680 2540 -670 {lab=N2}
C {lab_pin.sym} 2540 -760 0 1 {name=l103 lab=N1}
C {lab_pin.sym} 2540 -680 0 1 {name=l104 lab=N2}
T {OFF0 is high while EN is low, VDDD is absent or the bias is absent} 2480 -560 0 0 0.2 0.2 {}

T {first delay} -40 -230 0 0 0.3 0.3 {}
C {lab_pin.sym} 0 0 0 0 {name=l105 lab=OFF0}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 -50 0 0 {name=MPS1 l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 50 0 0 {name=MNS1 l=10u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 110 0 0 {name=MC1 l=10u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 340 -50 0 0 {name=MPS2 l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 340 50 0 0 {name=MNS2 l=2u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 -50 0 0 {name=MPS3 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 50 0 0 {name=MNS3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -80 0 1 {name=l106 lab=VDD}
C {lab_pin.sym} 120 -50 0 1 {name=l107 lab=VDD}
C {lab_pin.sym} 120 50 0 1 {name=l108 lab=VSS}
C {lab_pin.sym} 120 80 0 1 {name=l109 lab=VSS}
C {lab_pin.sym} 220 80 0 1 {name=l110 lab=VSS}
C {lab_pin.sym} 220 110 0 1 {name=l111 lab=VSS}
C {lab_pin.sym} 220 140 0 1 {name=l112 lab=VSS}
C {lab_pin.sym} 360 -80 0 1 {name=l113 lab=VDD}
C {lab_pin.sym} 360 -50 0 1 {name=l114 lab=VDD}
C {lab_pin.sym} 360 50 0 1 {name=l115 lab=VSS}
C {lab_pin.sym} 360 80 0 1 {name=l116 lab=VSS}
C {lab_pin.sym} 540 -80 0 1 {name=l117 lab=VDD}
C {lab_pin.sym} 540 -50 0 1 {name=l118 lab=VDD}
C {lab_pin.sym} 540 50 0 1 {name=l119 lab=VSS}
C {lab_pin.sym} 540 80 0 1 {name=l120 lab=VSS}
C {lab_pin.sym} 240 0 1 0 {name=l121 lab=S1}
C {lab_pin.sym} 420 0 1 0 {name=l122 lab=D1}
C {lab_pin.sym} 600 0 0 1 {name=l123 lab=D1B}
N 0 0 60 0 {lab=OFF0}
N 60 -50 80 -50 {lab=OFF0}
N 60 50 80 50 {lab=OFF0}
N 60 -50 60 0 {lab=OFF0}
N 60 0 60 50 {lab=OFF0}
N 120 -20 120 0 {lab=S1}
N 120 0 120 20 {lab=S1}
N 120 0 160 0 {lab=S1}
N 160 0 160 110 {lab=S1}
N 160 110 180 110 {lab=S1}
N 160 0 240 0 {lab=S1}
N 240 0 300 0 {lab=S1}
N 300 -50 320 -50 {lab=S1}
N 300 50 320 50 {lab=S1}
N 300 -50 300 0 {lab=S1}
N 300 0 300 50 {lab=S1}
N 360 -20 360 0 {lab=D1}
N 360 0 360 20 {lab=D1}
N 360 0 420 0 {lab=D1}
N 420 0 480 0 {lab=D1}
N 480 -50 500 -50 {lab=D1}
N 480 50 500 50 {lab=D1}
N 480 -50 480 0 {lab=D1}
N 480 0 480 50 {lab=D1}
N 540 -20 540 0 {lab=D1B}
N 540 0 540 20 {lab=D1B}
N 540 0 600 0 {lab=D1B}
T {MPS1 and MNS1 (0.5/10 um) starve the charge of MC1 (10/10 um),} -40 220 0 0 0.2 0.2 {}
T {so D1 follows OFF0 after a short delay both ways} -40 245 0 0 0.2 0.2 {}

T {second delay} 660 -230 0 0 0.3 0.3 {}
C {lab_pin.sym} 700 0 0 0 {name=l124 lab=D1}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -50 0 0 {name=MPT1 l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 50 0 0 {name=MNT1 l=10u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 110 0 0 {name=MC2 l=10u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 -50 0 0 {name=MPT2 l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 50 0 0 {name=MNT2 l=2u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1220 -50 0 0 {name=MPT3 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1220 50 0 0 {name=MNT3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -80 0 1 {name=l125 lab=VDD}
C {lab_pin.sym} 820 -50 0 1 {name=l126 lab=VDD}
C {lab_pin.sym} 820 50 0 1 {name=l127 lab=VSS}
C {lab_pin.sym} 820 80 0 1 {name=l128 lab=VSS}
C {lab_pin.sym} 920 80 0 1 {name=l129 lab=VSS}
C {lab_pin.sym} 920 110 0 1 {name=l130 lab=VSS}
C {lab_pin.sym} 920 140 0 1 {name=l131 lab=VSS}
C {lab_pin.sym} 1060 -80 0 1 {name=l132 lab=VDD}
C {lab_pin.sym} 1060 -50 0 1 {name=l133 lab=VDD}
C {lab_pin.sym} 1060 50 0 1 {name=l134 lab=VSS}
C {lab_pin.sym} 1060 80 0 1 {name=l135 lab=VSS}
C {lab_pin.sym} 1240 -80 0 1 {name=l136 lab=VDD}
C {lab_pin.sym} 1240 -50 0 1 {name=l137 lab=VDD}
C {lab_pin.sym} 1240 50 0 1 {name=l138 lab=VSS}
C {lab_pin.sym} 1240 80 0 1 {name=l139 lab=VSS}
C {lab_pin.sym} 940 0 1 0 {name=l140 lab=S2}
C {lab_pin.sym} 1120 0 1 0 {name=l141 lab=D2}
C {lab_pin.sym} 1300 0 0 1 {name=l142 lab=D2B}
N 700 0 760 0 {lab=D1}
N 760 -50 780 -50 {lab=D1}
N 760 50 780 50 {lab=D1}
N 760 -50 760 0 {lab=D1}
N 760 0 760 50 {lab=D1}
N 820 -20 820 0 {lab=S2}
N 820 0 820 20 {lab=S2}
N 820 0 860 0 {lab=S2}
N 860 0 860 110 {lab=S2}
N 860 110 880 110 {lab=S2}
N 860 0 940 0 {lab=S2}
N 940 0 1000 0 {lab=S2}
N 1000 -50 1020 -50 {lab=S2}
N 1000 50 1020 50 {lab=S2}
N 1000 -50 1000 0 {lab=S2}
N 1000 0 1000 50 {lab=S2}
N 1060 -20 1060 0 {lab=D2}
N 1060 0 1060 20 {lab=D2}
N 1060 0 1120 0 {lab=D2}
N 1120 0 1180 0 {lab=D2}
N 1180 -50 1200 -50 {lab=D2}
N 1180 50 1200 50 {lab=D2}
N 1180 -50 1180 0 {lab=D2}
N 1180 0 1180 50 {lab=D2}
N 1240 -20 1240 0 {lab=D2B}
N 1240 0 1240 20 {lab=D2B}
N 1240 0 1300 0 {lab=D2B}
T {the same again: D2 follows D1} 660 220 0 0 0.2 0.2 {}

T {OFF_H = NOR(ON, D1B)} 1440 -230 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 -130 0 0 {name=MPH1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 -50 0 0 {name=MPH2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 50 0 0 {name=MNH1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1640 50 0 0 {name=MNH2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -160 0 1 {name=l143 lab=VDD}
C {lab_pin.sym} 1520 -130 0 1 {name=l144 lab=VDD}
C {lab_pin.sym} 1520 -50 0 1 {name=l145 lab=VDD}
C {lab_pin.sym} 1520 50 0 1 {name=l146 lab=VSS}
C {lab_pin.sym} 1520 80 0 1 {name=l147 lab=VSS}
C {lab_pin.sym} 1660 50 0 1 {name=l148 lab=VSS}
C {lab_pin.sym} 1660 80 0 1 {name=l149 lab=VSS}
C {lab_pin.sym} 1480 -130 0 0 {name=l150 lab=ON}
C {lab_pin.sym} 1480 -50 0 0 {name=l151 lab=D1B}
C {lab_pin.sym} 1480 50 0 0 {name=l152 lab=ON}
C {lab_pin.sym} 1620 50 0 0 {name=l153 lab=D1B}
C {lab_pin.sym} 1520 -90 0 1 {name=l154 lab=HS}
N 1520 -100 1520 -90 {lab=HS}
N 1520 -90 1520 -80 {lab=HS}
N 1520 -20 1520 0 {lab=OFF_H}
N 1520 0 1520 20 {lab=OFF_H}
N 1520 0 1660 0 {lab=OFF_H}
N 1660 0 1660 20 {lab=OFF_H}
N 1660 0 1720 0 {lab=OFF_H}
T {G2 held low from the first delay,} 1440 220 0 0 0.2 0.2 {}
T {released without the timer} 1440 245 0 0 0.2 0.2 {}

T {OFF_B = NOR(ON, D2B) and OK_B} 1840 -230 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1900 -130 0 0 {name=MPB2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1900 -50 0 0 {name=MPB3 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 50 0 0 {name=MNB2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2040 50 0 0 {name=MNB3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2240 -50 0 0 {name=MPB4 l=20u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2240 50 0 0 {name=MNB4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 -160 0 1 {name=l155 lab=VDD}
C {lab_pin.sym} 1920 -130 0 1 {name=l156 lab=VDD}
C {lab_pin.sym} 1920 -50 0 1 {name=l157 lab=VDD}
C {lab_pin.sym} 1920 50 0 1 {name=l158 lab=VSS}
C {lab_pin.sym} 1920 80 0 1 {name=l159 lab=VSS}
C {lab_pin.sym} 2060 50 0 1 {name=l160 lab=VSS}
C {lab_pin.sym} 2060 80 0 1 {name=l161 lab=VSS}
C {lab_pin.sym} 2260 -80 0 1 {name=l162 lab=VDD}
C {lab_pin.sym} 2260 -50 0 1 {name=l163 lab=VDD}
C {lab_pin.sym} 2260 50 0 1 {name=l164 lab=VSS}
C {lab_pin.sym} 2260 80 0 1 {name=l165 lab=VSS}
C {lab_pin.sym} 1880 -130 0 0 {name=l166 lab=ON}
C {lab_pin.sym} 1880 -50 0 0 {name=l167 lab=D2B}
C {lab_pin.sym} 1880 50 0 0 {name=l168 lab=ON}
C {lab_pin.sym} 2020 50 0 0 {name=l169 lab=D2B}
C {lab_pin.sym} 1920 -90 0 1 {name=l170 lab=BS}
N 1920 -100 1920 -90 {lab=BS}
N 1920 -90 1920 -80 {lab=BS}
N 1920 -20 1920 0 {lab=OFF_B}
N 1920 0 1920 20 {lab=OFF_B}
N 1920 0 2060 0 {lab=OFF_B}
N 2060 0 2060 20 {lab=OFF_B}
N 2060 0 2120 0 {lab=OFF_B}
N 2120 0 2120 140 {lab=OFF_B}
N 2120 0 2200 0 {lab=OFF_B}
N 2200 -50 2220 -50 {lab=OFF_B}
N 2200 50 2220 50 {lab=OFF_B}
N 2200 -50 2200 0 {lab=OFF_B}
N 2200 0 2200 50 {lab=OFF_B}
N 2260 -20 2260 0 {lab=OK_B}
N 2260 0 2260 20 {lab=OK_B}
N 2260 0 2290 0 {lab=OK_B}
N 2290 0 2320 0 {lab=OK_B}
N 2290 0 2290 110 {lab=OK_B}
N 2290 110 2340 110 {lab=OK_B}
C {sg13g2_pr/sg13_hv_nmos.sym} 2360 110 0 0 {name=MC3 l=30u w=30u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2380 80 0 1 {name=l250 lab=VSS}
C {lab_pin.sym} 2380 110 0 1 {name=l251 lab=VSS}
C {lab_pin.sym} 2380 140 0 1 {name=l252 lab=VSS}
T {bias legs off from the second delay, so they go last,} 1840 220 0 0 0.2 0.2 {}
T {and released without the timer} 1840 245 0 0 0.2 0.2 {}
T {OK_B rises slowly through MPB4 (0.5/20 um) into the gate of MC3 (30 x 30 um), and falls fast through MNB4.} 1840 280 0 0 0.2 0.2 {}
T {Released in 1 ns, MVS in bias_mirror lifted its drain by 2 V, which lifted v(IREF) through MCP to 1.58 V at slow.} 1840 305 0 0 0.2 0.2 {}
T {MC3 was 15 x 15 um, and v(IREF) still reached 1.52 V at slow at the release, above its 1.5 V limit.} 1840 330 0 0 0.2 0.2 {}

T {release timer} -40 380 0 0 0.3 0.3 {}
T {MTE keeps the sink MTN off TC} 200 750 0 0 0.2 0.2 {}
T {while MTR holds it at VDD.} 200 775 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 550 0 0 {name=MTR l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 700 0 0 {name=MTE l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 800 0 0 {name=MTN l=8u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 280 670 0 0 {name=CT model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 570 0 0 {name=MPT4 l=4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 670 0 0 {name=MNT4 l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 570 0 0 {name=MPT5 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 670 0 0 {name=MNT5 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 520 0 1 {name=l171 lab=VDD}
C {lab_pin.sym} 120 550 0 1 {name=l172 lab=VDD}
C {lab_pin.sym} 120 700 0 1 {name=l173 lab=VSS}
C {lab_pin.sym} 120 750 0 1 {name=l174 lab=TCN}
C {lab_pin.sym} 120 800 0 1 {name=l253 lab=VSS}
C {lab_pin.sym} 120 830 0 1 {name=l254 lab=VSS}
C {lab_pin.sym} 80 700 0 0 {name=l175 lab=D1B}
C {lab_pin.sym} 80 800 0 0 {name=l255 lab=TM}
C {lab_pin.sym} 280 700 0 1 {name=l176 lab=VSS}
C {lab_pin.sym} 420 540 0 1 {name=l177 lab=VDD}
C {lab_pin.sym} 420 570 0 1 {name=l178 lab=VDD}
C {lab_pin.sym} 420 670 0 1 {name=l179 lab=VSS}
C {lab_pin.sym} 420 700 0 1 {name=l180 lab=VSS}
C {lab_pin.sym} 580 540 0 1 {name=l181 lab=VDD}
C {lab_pin.sym} 580 570 0 1 {name=l182 lab=VDD}
C {lab_pin.sym} 580 670 0 1 {name=l183 lab=VSS}
C {lab_pin.sym} 580 700 0 1 {name=l184 lab=VSS}
C {lab_pin.sym} 320 620 1 0 {name=l185 lab=TC}
C {lab_pin.sym} 480 620 1 0 {name=l186 lab=TCB}
C {lab_pin.sym} 640 620 0 1 {name=l187 lab=TCC}
C {lab_pin.sym} 80 550 0 0 {name=l244 lab=D1B}
N 120 580 120 620 {lab=TC}
N 120 620 120 670 {lab=TC}
N 120 730 120 750 {lab=TCN}
N 120 750 120 770 {lab=TCN}
N 120 620 280 620 {lab=TC}
N 280 620 280 640 {lab=TC}
N 280 620 320 620 {lab=TC}
N 320 620 360 620 {lab=TC}
N 360 570 380 570 {lab=TC}
N 360 670 380 670 {lab=TC}
N 360 570 360 620 {lab=TC}
N 360 620 360 670 {lab=TC}
N 420 600 420 620 {lab=TCB}
N 420 620 420 640 {lab=TCB}
N 420 620 480 620 {lab=TCB}
N 480 620 520 620 {lab=TCB}
N 520 570 540 570 {lab=TCB}
N 520 670 540 670 {lab=TCB}
N 520 570 520 620 {lab=TCB}
N 520 620 520 670 {lab=TCB}
N 580 600 580 620 {lab=TCC}
N 580 620 580 640 {lab=TCC}
N 580 620 640 620 {lab=TCC}
T {MTR holds TC at VDD while D1B is low, and MTN runs it down through MTE from TM once D1B rises,} -40 900 0 0 0.2 0.2 {}
T {so the timer runs only once the bias is back.} -40 925 0 0 0.2 0.2 {}
T {Both timers run down towards VSS, as gmin pulls them. Charged up from VBP instead, they were held} -40 960 0 0 0.2 0.2 {}
T {low by gmin, and the core's operating point failed in every gmin and source stepping with nodesets.} -40 985 0 0 0.2 0.2 {}
T {CT 26 x 26 um, about 1 pF. The widths of MTN and MTQ and the sizes of CT and CT2 follow corner runs.} -40 1020 0 0 0.2 0.2 {}
T {MTN and MTQ mirror MTD one to one, so each timer sinks about 0.6 uA.} -40 1045 0 0 0.2 0.2 {}

T {timer current} -40 1120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 1220 0 0 {name=MTP l=8u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 1340 0 0 {name=MTD l=8u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 1190 0 1 {name=l256 lab=VDD}
C {lab_pin.sym} 120 1220 0 1 {name=l257 lab=VDD}
C {lab_pin.sym} 80 1220 0 0 {name=l258 lab=VBP}
C {lab_pin.sym} 120 1280 0 1 {name=l259 lab=TM}
C {lab_pin.sym} 120 1340 0 1 {name=l260 lab=VSS}
C {lab_pin.sym} 120 1370 0 1 {name=l261 lab=VSS}
N 120 1250 120 1280 {lab=TM}
N 120 1280 120 1310 {lab=TM}
N 60 1280 120 1280 {lab=TM}
N 60 1280 60 1340 {lab=TM}
N 60 1340 80 1340 {lab=TM}
T {MTP (2/8 um) copies about 1/16 of the 10 uA VBP leg into the diode MTD, which MTN and MTQ mirror.} -40 1420 0 0 0.2 0.2 {}
T {Run from VBN, the timer sinks drew most at slow and least at fast. The return was then released} -40 1445 0 0 0.2 0.2 {}
T {before NODE had settled at slow, and the wake-up took 12.3 us at fast against 10 us.} -40 1470 0 0 0.2 0.2 {}
T {In power-down VBP sits at VDD, so the copy draws nothing.} -40 1495 0 0 0.2 0.2 {}

T {OFF_G = NAND(D1B, TCB)} 760 380 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 540 0 0 {name=MPG1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 940 540 0 0 {name=MPG2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 640 0 0 {name=MNG1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 720 0 0 {name=MNG2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 510 0 1 {name=l188 lab=VDD}
C {lab_pin.sym} 820 540 0 1 {name=l189 lab=VDD}
C {lab_pin.sym} 960 510 0 1 {name=l190 lab=VDD}
C {lab_pin.sym} 960 540 0 1 {name=l191 lab=VDD}
C {lab_pin.sym} 820 640 0 1 {name=l192 lab=VSS}
C {lab_pin.sym} 820 720 0 1 {name=l193 lab=VSS}
C {lab_pin.sym} 820 750 0 1 {name=l194 lab=VSS}
C {lab_pin.sym} 780 540 0 0 {name=l195 lab=D1B}
C {lab_pin.sym} 920 540 0 0 {name=l196 lab=TCB}
C {lab_pin.sym} 780 640 0 0 {name=l197 lab=D1B}
C {lab_pin.sym} 780 720 0 0 {name=l198 lab=TCB}
C {lab_pin.sym} 820 680 0 1 {name=l199 lab=GS}
N 820 570 820 590 {lab=OFF_G}
N 960 570 960 590 {lab=OFF_G}
N 820 590 960 590 {lab=OFF_G}
N 820 590 820 610 {lab=OFF_G}
N 960 590 1040 590 {lab=OFF_G}
N 820 670 820 680 {lab=GS}
N 820 680 820 690 {lab=GS}
T {GATE held low from the first delay,} 760 800 0 0 0.2 0.2 {}
T {released once the timer has run out} 760 825 0 0 0.2 0.2 {}

T {ON = NOR(OFF0, TCC) and OFF} 1160 380 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 460 0 0 {name=MPO1 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 540 0 0 {name=MPO2 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 640 0 0 {name=MNO1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1340 640 0 0 {name=MNO2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 540 0 0 {name=MPO3 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 640 0 0 {name=MNO3 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 430 0 1 {name=l200 lab=VDD}
C {lab_pin.sym} 1220 460 0 1 {name=l201 lab=VDD}
C {lab_pin.sym} 1220 540 0 1 {name=l202 lab=VDD}
C {lab_pin.sym} 1220 640 0 1 {name=l203 lab=VSS}
C {lab_pin.sym} 1220 670 0 1 {name=l204 lab=VSS}
C {lab_pin.sym} 1360 640 0 1 {name=l205 lab=VSS}
C {lab_pin.sym} 1360 670 0 1 {name=l206 lab=VSS}
C {lab_pin.sym} 1580 510 0 1 {name=l207 lab=VDD}
C {lab_pin.sym} 1580 540 0 1 {name=l208 lab=VDD}
C {lab_pin.sym} 1580 640 0 1 {name=l209 lab=VSS}
C {lab_pin.sym} 1580 670 0 1 {name=l210 lab=VSS}
C {lab_pin.sym} 1180 460 0 0 {name=l211 lab=OFF0}
C {lab_pin.sym} 1180 540 0 0 {name=l212 lab=TCC}
C {lab_pin.sym} 1180 640 0 0 {name=l213 lab=OFF0}
C {lab_pin.sym} 1320 640 0 0 {name=l214 lab=TCC}
C {lab_pin.sym} 1220 500 0 1 {name=l215 lab=OS}
N 1220 490 1220 500 {lab=OS}
N 1220 500 1220 510 {lab=OS}
N 1220 570 1220 590 {lab=ON}
N 1220 590 1220 610 {lab=ON}
N 1220 590 1360 590 {lab=ON}
N 1360 590 1360 610 {lab=ON}
N 1360 590 1440 590 {lab=ON}
N 1440 590 1440 460 {lab=ON}
N 1440 590 1520 590 {lab=ON}
N 1520 540 1540 540 {lab=ON}
N 1520 640 1540 640 {lab=ON}
N 1520 540 1520 590 {lab=ON}
N 1520 590 1520 640 {lab=ON}
N 1580 570 1580 590 {lab=OFF}
N 1580 590 1580 610 {lab=OFF}
N 1580 590 1660 590 {lab=OFF}
T {the steering stops with OFF0 at once} 1160 860 0 0 0.2 0.2 {}
T {and is released with GATE} 1160 885 0 0 0.2 0.2 {}

T {second timer} 1760 380 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 550 0 0 {name=MTR2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 700 0 0 {name=MTS l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 800 0 0 {name=MTQ l=8u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1980 670 0 0 {name=CT2 model=cap_cmim w=37e-6 l=37e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 570 0 0 {name=MPT6 l=4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 670 0 0 {name=MNT6 l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 520 0 1 {name=l216 lab=VDD}
C {lab_pin.sym} 1820 550 0 1 {name=l218 lab=VDD}
C {lab_pin.sym} 1820 700 0 1 {name=l219 lab=VSS}
C {lab_pin.sym} 1820 800 0 1 {name=l217 lab=VSS}
C {lab_pin.sym} 1820 830 0 1 {name=l220 lab=VSS}
C {lab_pin.sym} 1780 800 0 0 {name=l221 lab=TM}
C {lab_pin.sym} 1780 550 0 0 {name=l222 lab=D1B}
C {lab_pin.sym} 1780 700 0 0 {name=l223 lab=TCB}
C {lab_pin.sym} 1980 700 0 1 {name=l224 lab=VSS}
C {lab_pin.sym} 2120 540 0 1 {name=l225 lab=VDD}
C {lab_pin.sym} 2120 570 0 1 {name=l226 lab=VDD}
C {lab_pin.sym} 2120 670 0 1 {name=l227 lab=VSS}
C {lab_pin.sym} 2120 700 0 1 {name=l228 lab=VSS}
C {lab_pin.sym} 1820 750 0 1 {name=l229 lab=TQ}
C {lab_pin.sym} 2020 620 1 0 {name=l230 lab=TC2}
C {lab_pin.sym} 2180 620 1 0 {name=l231 lab=TC2B}
N 1820 730 1820 750 {lab=TQ}
N 1820 750 1820 770 {lab=TQ}
N 1820 580 1820 620 {lab=TC2}
N 1820 620 1820 670 {lab=TC2}
N 1820 620 1980 620 {lab=TC2}
N 1980 620 1980 640 {lab=TC2}
N 1980 620 2020 620 {lab=TC2}
N 2020 620 2060 620 {lab=TC2}
N 2060 570 2080 570 {lab=TC2}
N 2060 670 2080 670 {lab=TC2}
N 2060 570 2060 620 {lab=TC2}
N 2060 620 2060 670 {lab=TC2}
N 2120 600 2120 620 {lab=TC2B}
N 2120 620 2120 640 {lab=TC2B}
N 2120 620 2180 620 {lab=TC2B}
N 2180 620 2220 620 {lab=TC2B}
N 2220 570 2240 570 {lab=TC2B}
N 2220 670 2240 670 {lab=TC2B}
N 2220 570 2220 620 {lab=TC2B}
N 2220 620 2220 670 {lab=TC2B}
C {sg13g2_pr/sg13_hv_pmos.sym} 2260 570 0 0 {name=MPT7 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2260 670 0 0 {name=MNT7 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2280 540 0 1 {name=l245 lab=VDD}
C {lab_pin.sym} 2280 570 0 1 {name=l246 lab=VDD}
C {lab_pin.sym} 2280 670 0 1 {name=l247 lab=VSS}
C {lab_pin.sym} 2280 700 0 1 {name=l248 lab=VSS}
C {lab_pin.sym} 2340 620 0 1 {name=l249 lab=TC2C}
N 2280 600 2280 620 {lab=TC2C}
N 2280 620 2280 640 {lab=TC2C}
N 2280 620 2340 620 {lab=TC2C}
T {TC2C falls once the second timer has run out} 2180 760 0 0 0.2 0.2 {}
T {MTR2 holds TC2 at VDD like TC. MTS starts the second timer} 1760 900 0 0 0.2 0.2 {}
T {once TCB has risen, so the return follows the settling of NODE.} 1760 925 0 0 0.2 0.2 {}
T {CT2 37 x 37 um, about 2 pF} 1760 960 0 0 0.2 0.2 {}

T {OK_R = NOR(OFF0, TC2C)} 2480 380 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2540 540 0 0 {name=MPR1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2540 620 0 0 {name=MPR2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2540 720 0 0 {name=MNR1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2700 720 0 0 {name=MNR2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2560 510 0 1 {name=l232 lab=VDD}
C {lab_pin.sym} 2560 540 0 1 {name=l233 lab=VDD}
C {lab_pin.sym} 2560 620 0 1 {name=l234 lab=VDD}
C {lab_pin.sym} 2560 720 0 1 {name=l235 lab=VSS}
C {lab_pin.sym} 2560 750 0 1 {name=l236 lab=VSS}
C {lab_pin.sym} 2720 720 0 1 {name=l237 lab=VSS}
C {lab_pin.sym} 2720 750 0 1 {name=l238 lab=VSS}
C {lab_pin.sym} 2520 540 0 0 {name=l239 lab=OFF0}
C {lab_pin.sym} 2520 620 0 0 {name=l240 lab=TC2C}
C {lab_pin.sym} 2520 720 0 0 {name=l241 lab=OFF0}
C {lab_pin.sym} 2680 720 0 0 {name=l242 lab=TC2C}
C {lab_pin.sym} 2560 580 0 1 {name=l243 lab=RS}
N 2560 570 2560 580 {lab=RS}
N 2560 580 2560 590 {lab=RS}
N 2560 650 2560 670 {lab=OK_R}
N 2560 670 2560 690 {lab=OK_R}
N 2560 670 2720 670 {lab=OK_R}
N 2720 670 2720 690 {lab=OK_R}
N 2720 670 2780 670 {lab=OK_R}
T {the return off at once,} 2480 800 0 0 0.2 0.2 {}
T {released after the second timer} 2480 825 0 0 0.2 0.2 {}
