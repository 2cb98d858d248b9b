v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Written by python3 -m xschem.generate (make schematics) from xschem/generate/out_stage.py. Edit that file, not this sheet.} -400 -260 0 0 0.2 0.2 {}
T {Output stage} -400 -220 0 0 0.5 0.5 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 40 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 80 0 0 {name=p3 lab=VBP}
C {ipin.sym} -400 120 0 0 {name=p4 lab=VBN}
C {ipin.sym} -400 160 0 0 {name=p5 lab=GATE}
C {iopin.sym} -400 200 0 0 {name=p6 lab=NODE}
C {iopin.sym} -400 240 0 0 {name=p7 lab=DUMP}
C {iopin.sym} -400 280 0 0 {name=p8 lab=IOUT}
T {regulated cascode} 0 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MRC l=1u w=240u ng=24 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=p9 lab=IOUT}
C {lab_pin.sym} -20 0 0 0 {name=p10 lab=GATE}
C {lab_pin.sym} 20 30 0 1 {name=p11 lab=NODE}
C {lab_pin.sym} 20 0 0 1 {name=p12 lab=VSS}
T {MRC: weak inversion at 20.8 uA for 0.08 V drop} 0 60 0 0 0.2 0.2 {}
T {keep-alive sink on NODE} 0 170 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 250 0 0 {name=MKA[19:0] l=8u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 220 0 1 {name=p13 lab=NODE}
C {lab_pin.sym} -20 250 0 0 {name=p14 lab=VBN}
C {lab_pin.sym} 20 280 0 1 {name=p15 lab=KAS}
C {lab_pin.sym} 20 250 0 1 {name=p16 lab=VSS}
C {sg13g2_pr/rppd.sym} 350 250 0 0 {name=RKA w=2e-6 l=184.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 350 220 0 1 {name=p17 lab=KAS}
C {lab_pin.sym} 350 280 0 1 {name=p18 lab=VSS}
T {MKA[19:0]: 20 units, 8 uA} 0 310 0 0 0.2 0.2 {}
T {RKA: 15 kOhm x 32 / 20} 350 340 0 0 0.2 0.2 {}
T {replica leg} 0 450 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 530 0 0 {name=MKR[19:0] l=8u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 500 0 1 {name=p19 lab=KRD}
C {lab_pin.sym} -20 530 0 0 {name=p20 lab=VBN}
C {lab_pin.sym} 20 560 0 1 {name=p21 lab=KRS}
C {lab_pin.sym} 20 530 0 1 {name=p22 lab=VSS}
C {sg13g2_pr/rppd.sym} 350 530 0 0 {name=RKR w=2e-6 l=184.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 350 500 0 1 {name=p23 lab=KRS}
C {lab_pin.sym} 350 560 0 1 {name=p24 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 530 0 0 {name=MKC l=1u w=120u ng=12 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 500 0 1 {name=p25 lab=PD}
C {lab_pin.sym} 680 530 0 0 {name=p26 lab=GATE}
C {lab_pin.sym} 720 560 0 1 {name=p27 lab=KRD}
C {lab_pin.sym} 720 530 0 1 {name=p28 lab=VSS}
T {MKR[19:0]: identical to the keep-alive} 0 590 0 0 0.2 0.2 {}
T {MKC: half of MRC, holds KRD near NODE} 700 620 0 0 0.2 0.2 {}
T {PMOS return into IOUT} 0 730 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 810 0 0 {name=RPD w=2e-6 l=240e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 780 0 1 {name=p29 lab=VDD}
C {lab_pin.sym} 0 840 0 1 {name=p30 lab=SPD}
C {sg13g2_pr/sg13_hv_pmos.sym} 350 810 0 0 {name=MPD[7:0] l=8u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 370 780 0 1 {name=p31 lab=SPD}
C {lab_pin.sym} 330 810 0 0 {name=p32 lab=PD}
C {lab_pin.sym} 370 840 0 1 {name=p33 lab=CPD}
C {lab_pin.sym} 370 810 0 1 {name=p34 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 810 0 0 {name=MCD l=2u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 720 780 0 1 {name=p35 lab=CPD}
C {lab_pin.sym} 680 810 0 0 {name=p36 lab=VCP}
C {lab_pin.sym} 720 840 0 1 {name=p37 lab=PD}
C {lab_pin.sym} 720 810 0 1 {name=p38 lab=VDD}
C {sg13g2_pr/rppd.sym} 1050 810 0 0 {name=RPO w=2e-6 l=240e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1050 780 0 1 {name=p39 lab=VDD}
C {lab_pin.sym} 1050 840 0 1 {name=p40 lab=SPO}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 810 0 0 {name=MPO[7:0] l=8u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 780 0 1 {name=p41 lab=SPO}
C {lab_pin.sym} 1380 810 0 0 {name=p42 lab=PD}
C {lab_pin.sym} 1420 840 0 1 {name=p43 lab=CPO}
C {lab_pin.sym} 1420 810 0 1 {name=p44 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1750 810 0 0 {name=MCO l=2u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1770 780 0 1 {name=p45 lab=CPO}
C {lab_pin.sym} 1730 810 0 0 {name=p46 lab=VCP}
C {lab_pin.sym} 1770 840 0 1 {name=p47 lab=IOUT}
C {lab_pin.sym} 1770 810 0 1 {name=p48 lab=VDD}
T {RPD: degeneration, 0.25 V} 0 870 0 0 0.2 0.2 {}
T {MPD[7:0]: 8 units of 1 uA} 350 900 0 0 0.2 0.2 {}
T {MCD: diode cascode} 700 930 0 0 0.2 0.2 {}
T {MCO: output cascode} 1750 960 0 0 0.2 0.2 {}
T {cascode bias} 0 1070 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1150 0 0 {name=MPB l=20u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1120 0 1 {name=p49 lab=VDD}
C {lab_pin.sym} -20 1150 0 0 {name=p50 lab=VCP}
C {lab_pin.sym} 20 1180 0 1 {name=p51 lab=VCP}
C {lab_pin.sym} 20 1150 0 1 {name=p52 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 350 1150 0 0 {name=MBB[3:0] l=8u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 370 1120 0 1 {name=p53 lab=VCP}
C {lab_pin.sym} 330 1150 0 0 {name=p54 lab=VBN}
C {lab_pin.sym} 370 1180 0 1 {name=p55 lab=BBS}
C {lab_pin.sym} 370 1150 0 1 {name=p56 lab=VSS}
C {sg13g2_pr/rppd.sym} 700 1150 0 0 {name=RBB w=1e-6 l=461.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 1120 0 1 {name=p57 lab=BBS}
C {lab_pin.sym} 700 1180 0 1 {name=p58 lab=VSS}
T {MPB: long diode, Vsg sets the mirror drain} 0 1210 0 0 0.2 0.2 {}
T {MBB[3:0]: four units, 1.6 uA} 350 1240 0 0 0.2 0.2 {}
T {RBB: 15 kOhm x 32 / 4} 700 1270 0 0 0.2 0.2 {}
T {DUMP holder} 0 1380 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1460 0 0 {name=MRP l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1430 0 1 {name=p59 lab=VDD}
C {lab_pin.sym} -20 1460 0 0 {name=p60 lab=VBP}
C {lab_pin.sym} 20 1490 0 1 {name=p61 lab=VG}
C {lab_pin.sym} 20 1460 0 1 {name=p62 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 350 1460 0 0 {name=MDR l=1u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 370 1430 0 1 {name=p63 lab=VG}
C {lab_pin.sym} 330 1460 0 0 {name=p64 lab=VG}
C {lab_pin.sym} 370 1490 0 1 {name=p65 lab=VR}
C {lab_pin.sym} 370 1460 0 1 {name=p66 lab=VSS}
C {sg13g2_pr/rppd.sym} 700 1460 0 0 {name=RREF w=1e-6 l=1060e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 1430 0 1 {name=p67 lab=VR}
C {lab_pin.sym} 700 1490 0 1 {name=p68 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1050 1460 0 0 {name=MDF[5:0] l=1u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1070 1430 0 1 {name=p69 lab=VDD}
C {lab_pin.sym} 1030 1460 0 0 {name=p70 lab=VG}
C {lab_pin.sym} 1070 1490 0 1 {name=p71 lab=DUMP}
C {lab_pin.sym} 1070 1460 0 1 {name=p72 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 1460 0 0 {name=MBL[19:0] l=8u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1430 0 1 {name=p73 lab=DUMP}
C {lab_pin.sym} 1380 1460 0 0 {name=p74 lab=VBN}
C {lab_pin.sym} 1420 1490 0 1 {name=p75 lab=BLS}
C {lab_pin.sym} 1420 1460 0 1 {name=p76 lab=VSS}
C {sg13g2_pr/rppd.sym} 1750 1460 0 0 {name=RBL w=2e-6 l=184.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1750 1430 0 1 {name=p77 lab=BLS}
C {lab_pin.sym} 1750 1490 0 1 {name=p78 lab=VSS}
T {MRP: one VBP unit, 2.5 uA} 0 1520 0 0 0.2 0.2 {}
T {MDR: replica of one follower unit} 350 1550 0 0 0.2 0.2 {}
T {RREF: sets DUMP} 700 1580 0 0 0.2 0.2 {}
T {MDF[5:0]: follower} 1050 1610 0 0 0.2 0.2 {}
T {MBL[19:0]: bleed, 8 uA} 1400 1640 0 0 0.2 0.2 {}
