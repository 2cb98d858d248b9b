v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bias mirror} -400 -660 0 0 0.5 0.5 {}
C {iopin.sym} -400 -560 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -530 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -500 0 0 {name=p3 lab=IREF}
C {opin.sym} -380 -470 0 0 {name=p4 lab=VBN}
C {opin.sym} -380 -440 0 0 {name=p5 lab=VBC}
C {opin.sym} -380 -410 0 0 {name=p6 lab=VBP}
C {opin.sym} -380 -380 0 0 {name=p7 lab=XR}
C {opin.sym} -380 -350 0 0 {name=p50 lab=VCS}
C {ipin.sym} -400 -320 0 0 {name=p70 lab=OFF_B}
C {ipin.sym} -400 -290 0 0 {name=p71 lab=OK_B}
T {power-down: OFF_B high, OK_B low, both VDD-level from power_control} -400 -610 0 0 0.2 0.2 {}

T {reference leg, 10 uA} -60 -480 0 0 0.3 0.3 {}
N 20 -370 20 -330 {lab=IREF}
N -100 -370 20 -370 {lab=IREF}
N -100 -370 -100 -200 {lab=IREF}
N -100 -200 -20 -200 {lab=IREF}
C {lab_pin.sym} -100 -370 0 0 {name=p8 lab=IREF}
C {sg13g2_pr/rppd.sym} 20 -300 0 0 {name=RSH w=1e-6 l=85.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
N 20 -270 20 -250 {lab=VBN}
N 20 -250 20 -230 {lab=VBN}
N -60 -250 20 -250 {lab=VBN}
N -60 -250 -60 -80 {lab=VBN}
N -60 -80 -20 -80 {lab=VBN}
C {lab_pin.sym} -60 -160 0 0 {name=p9 lab=VBN}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -200 0 0 {name=MCR l=1u w=120u ng=12 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -200 0 1 {name=p10 lab=VSS}
N 20 -170 20 -140 {lab=XR}
N 20 -140 20 -110 {lab=XR}
C {lab_pin.sym} 20 -140 0 1 {name=p11 lab=XR}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -80 0 0 {name=MR l=8u w=5u ng=1 m=25 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -80 0 1 {name=p12 lab=VSS}
N 20 -50 20 -30 {lab=SR}
N 20 -30 20 -10 {lab=SR}
N 20 -30 100 -30 {lab=SR}
N 100 -30 100 -10 {lab=SR}
C {lab_pin.sym} 60 -30 3 0 {name=p13 lab=SR}
C {sg13g2_pr/rppd.sym} 20 20 0 0 {name=RR1 w=2e-6 l=296.0e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 100 20 0 0 {name=RR2 w=2e-6 l=296.0e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 20 50 0 1 {name=p14 lab=VSS}
C {lab_pin.sym} 100 50 0 1 {name=p15 lab=VSS}
T {0.22 V lift: unit drains near 0.43 V} 40 -320 0 0 0.2 0.2 {}
T {branch cascode density at 10 uA} 40 -240 0 0 0.2 0.2 {}
T {gate from IREF, so the leg} 40 -215 0 0 0.2 0.2 {}
T {conducts with VDD absent} 40 -195 0 0 0.2 0.2 {}
T {32/25 of a branch pair} 120 10 0 0 0.2 0.2 {}
T {No capacitor on VBN: it would stretch} -420 40 0 0 0.2 0.2 {}
T {the 1.4 us power-up recovery of VBN} -420 65 0 0 0.2 0.2 {}
T {into the first code step.} -420 90 0 0 0.2 0.2 {}

T {VBP leg, replica of the reference leg} 560 -480 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -300 0 0 {name=MPD l=4u w=4u ng=1 m=4 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -330 0 1 {name=p17 lab=VDD}
C {lab_pin.sym} 620 -300 0 1 {name=p18 lab=VDD}
N 580 -300 560 -300 {lab=VBP}
N 560 -300 560 -250 {lab=VBP}
N 560 -250 620 -250 {lab=VBP}
N 620 -270 620 -250 {lab=VBP}
N 620 -250 620 -230 {lab=VBP}
C {lab_pin.sym} 560 -270 0 0 {name=p19 lab=VBP}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -200 0 0 {name=MVS l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 580 -200 0 0 {name=p72 lab=OK_B}
C {lab_pin.sym} 620 -200 0 1 {name=p73 lab=VSS}
N 620 -170 620 -150 {lab=CPD}
N 620 -150 620 -130 {lab=CPD}
C {lab_pin.sym} 620 -150 0 1 {name=p74 lab=CPD}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -100 0 0 {name=MCP l=1u w=120u ng=12 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 580 -100 0 0 {name=p20 lab=IREF}
C {lab_pin.sym} 620 -100 0 1 {name=p21 lab=VSS}
N 620 -70 620 -40 {lab=XP}
N 620 -40 620 -10 {lab=XP}
C {lab_pin.sym} 620 -40 0 1 {name=p22 lab=XP}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 20 0 0 {name=MP l=8u w=5u ng=1 m=25 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 580 20 0 0 {name=p23 lab=VBN}
C {lab_pin.sym} 620 20 0 1 {name=p24 lab=VSS}
N 620 50 620 70 {lab=SP}
N 620 70 620 90 {lab=SP}
N 620 70 700 70 {lab=SP}
N 700 70 700 90 {lab=SP}
C {lab_pin.sym} 660 70 3 0 {name=p25 lab=SP}
C {sg13g2_pr/rppd.sym} 620 120 0 0 {name=RP1 w=2e-6 l=296.0e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 700 120 0 0 {name=RP2 w=2e-6 l=296.0e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 620 150 0 1 {name=p26 lab=VSS}
C {lab_pin.sym} 700 150 0 1 {name=p27 lab=VSS}
T {2.5 uA a diode unit} 640 -320 0 0 0.2 0.2 {}
T {4u/0.45u: carries the leg's 10 uA as a cascode,} 640 -225 0 0 0.2 0.2 {}
T {opens the leg in power-down} 640 -200 0 0 0.2 0.2 {}

T {VBC follower} 1080 -620 0 0 0.3 0.3 {}
T {The steering kick on VBC is restored from VDD, not from IREF, so it does not reach VBN.} 1080 -580 0 0 0.2 0.2 {}
T {The follower is off until VDD is up, so the branch cascodes give no charge to IREF.} 1080 -555 0 0 0.2 0.2 {}
T {The tail is four units: with two (5 uA), VBC came back 8.6 us to 11.7 us after a wake-up, against 8 us.} 1080 -530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -420 0 0 {name=MT l=4u w=4u ng=1 m=4 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -450 0 1 {name=p28 lab=VDD}
C {lab_pin.sym} 1220 -420 0 1 {name=p29 lab=VDD}
C {lab_pin.sym} 1180 -420 0 0 {name=p30 lab=VBP}
N 1220 -390 1220 -360 {lab=TAIL}
N 1120 -360 1220 -360 {lab=TAIL}
N 1220 -360 1320 -360 {lab=TAIL}
N 1120 -360 1120 -330 {lab=TAIL}
N 1320 -360 1320 -330 {lab=TAIL}
C {lab_pin.sym} 1220 -360 0 1 {name=p31 lab=TAIL}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 -300 0 0 {name=MIA l=2u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1080 -300 0 0 {name=p32 lab=IREF}
C {lab_pin.sym} 1120 -300 0 1 {name=p33 lab=TAIL}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 -300 0 0 {name=MIB l=2u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -300 0 1 {name=p34 lab=TAIL}
N 1120 -270 1120 -250 {lab=MIR}
N 1120 -250 1120 -230 {lab=MIR}
N 1060 -250 1120 -250 {lab=MIR}
N 1060 -250 1060 -200 {lab=MIR}
N 1060 -200 1080 -200 {lab=MIR}
N 1120 -250 1160 -250 {lab=MIR}
N 1160 -250 1200 -250 {lab=MIR}
N 1200 -250 1200 -200 {lab=MIR}
N 1200 -200 1280 -200 {lab=MIR}
C {lab_pin.sym} 1160 -250 3 0 {name=p35 lab=MIR}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 -200 0 0 {name=MLA l=8u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -170 0 1 {name=p36 lab=VSS}
C {lab_pin.sym} 1120 -200 0 1 {name=p37 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 -200 0 0 {name=MLB l=8u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -170 0 1 {name=p38 lab=VSS}
C {lab_pin.sym} 1320 -200 0 1 {name=p39 lab=VSS}
N 1280 -300 1260 -300 {lab=VBC}
N 1260 -300 1260 -250 {lab=VBC}
N 1260 -250 1320 -250 {lab=VBC}
N 1320 -270 1320 -250 {lab=VBC}
N 1320 -250 1320 -230 {lab=VBC}
N 1320 -250 1420 -250 {lab=VBC}
N 1420 -250 1420 -230 {lab=VBC}
C {lab_pin.sym} 1420 -250 0 1 {name=p40 lab=VBC}
C {sg13g2_pr/cap_cmim.sym} 1420 -200 0 0 {name=CBC model=cap_cmim w=120e-6 l=120e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1420 -170 0 1 {name=p41 lab=VSS}
T {10 uA, four VBP units} 1240 -440 0 0 0.2 0.2 {}
T {offset sigma 1.3 mV with the load} 1340 -320 0 0 0.2 0.2 {}
T {array units as load} 1100 -130 0 0 0.2 0.2 {}
T {21.6 pF takes the steering kick,} 1380 -120 0 0 0.2 0.2 {}
T {and the 10 uA tail slews it slowly} 1380 -95 0 0 0.2 0.2 {}
T {at power-up, so the branches give} 1380 -70 0 0 0.2 0.2 {}
T {their gate charge to VBN gradually} 1380 -45 0 0 0.2 0.2 {}

T {switch cascode bias VCS} 1880 -620 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1940 -420 0 0 {name=MPS l=8u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1960 -450 0 1 {name=p51 lab=VDD}
C {lab_pin.sym} 1960 -420 0 1 {name=p52 lab=VDD}
C {lab_pin.sym} 1920 -420 0 0 {name=p53 lab=VBP}
N 1960 -390 1960 -350 {lab=VCS}
N 1960 -350 1960 -330 {lab=VCS}
N 1900 -350 1960 -350 {lab=VCS}
N 1900 -350 1900 -300 {lab=VCS}
N 1900 -300 1920 -300 {lab=VCS}
N 1960 -350 2080 -350 {lab=VCS}
N 2080 -350 2080 -330 {lab=VCS}
C {lab_pin.sym} 2080 -350 0 1 {name=p54 lab=VCS}
C {sg13g2_pr/cap_cmim.sym} 2080 -300 0 0 {name=CVS model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2080 -270 0 1 {name=p55 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1940 -300 0 0 {name=MD2 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1960 -300 0 1 {name=p56 lab=VSS}
N 1960 -270 1960 -250 {lab=VD1}
N 1960 -250 1960 -230 {lab=VD1}
N 1900 -250 1960 -250 {lab=VD1}
N 1900 -250 1900 -200 {lab=VD1}
N 1900 -200 1920 -200 {lab=VD1}
C {lab_pin.sym} 1960 -250 0 1 {name=p57 lab=VD1}
C {sg13g2_pr/sg13_hv_nmos.sym} 1940 -200 0 0 {name=MD1 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1960 -200 0 1 {name=p58 lab=VSS}
N 1960 -170 1960 -150 {lab=VD0}
N 1960 -150 1960 -130 {lab=VD0}
N 1900 -150 1960 -150 {lab=VD0}
N 1900 -150 1900 -100 {lab=VD0}
N 1900 -100 1920 -100 {lab=VD0}
C {lab_pin.sym} 1960 -150 0 1 {name=p59 lab=VD0}
C {sg13g2_pr/sg13_hv_nmos.sym} 1940 -100 0 0 {name=MD0 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1960 -100 0 1 {name=p60 lab=VSS}
C {lab_pin.sym} 1960 -70 0 1 {name=p61 lab=VSS}
T {0.6 uA, a quarter of a VBP diode unit} 1980 -440 0 0 0.2 0.2 {}
T {three hv NMOS gate drops: 2.1 V hot and fast,} 1880 -40 0 0 0.2 0.2 {}
T {2.9 V cold, tracking the switches' own threshold} 1880 -15 0 0 0.2 0.2 {}
T {1 pF takes the steering kick through the cascodes' gates} 2100 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 460 -300 0 0 {name=MVU l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 -300 0 0 {name=p75 lab=OK_B}
C {lab_pin.sym} 480 -330 0 1 {name=p76 lab=VDD}
C {lab_pin.sym} 480 -300 0 1 {name=p77 lab=VDD}
N 480 -270 480 -250 {lab=VBP}
N 480 -250 560 -250 {lab=VBP}
T {2u/0.45u: pulls VBP to VDD in power-down,} 330 -400 0 0 0.2 0.2 {}
T {no current in use} 330 -375 0 0 0.2 0.2 {}
N 1420 -250 1560 -250 {lab=VBC}
N 1560 -250 1560 -230 {lab=VBC}
C {sg13g2_pr/sg13_hv_nmos.sym} 1540 -200 0 0 {name=MVC l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -200 0 0 {name=p78 lab=OFF_B}
C {lab_pin.sym} 1560 -200 0 1 {name=p79 lab=VSS}
C {lab_pin.sym} 1560 -170 0 1 {name=p80 lab=VSS}
T {2u/0.45u: holds VBC at VSS in power-down} 1580 -250 0 0 0.2 0.2 {}
