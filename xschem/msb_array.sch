v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {MSB branch array} -400 -260 0 0 0.5 0.5 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VSS}
C {ipin.sym} -400 40 0 0 {name=p2 lab=VBN}
C {ipin.sym} -400 80 0 0 {name=p3 lab=VBC}
C {opin.sym} -400 120 0 0 {name=p4 lab=T1}
C {opin.sym} -400 160 0 0 {name=p5 lab=T2}
C {opin.sym} -400 200 0 0 {name=p6 lab=T3}
C {opin.sym} -400 240 0 0 {name=p7 lab=T4}
C {opin.sym} -400 280 0 0 {name=p8 lab=T5}
C {opin.sym} -400 320 0 0 {name=p9 lab=T6}
C {opin.sym} -400 360 0 0 {name=p10 lab=T7}
C {opin.sym} -400 400 0 0 {name=p11 lab=LF}
T {seven cascoded thermometer branches and the ladder feed, 32 unit sinks a branch} 0 -180 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MC1 l=1u w=160u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
N 20 -30 20 -70 {lab=T1}
C {lab_pin.sym} 20 -70 0 1 {name=p12 lab=T1}
C {lab_pin.sym} -20 0 0 0 {name=p13 lab=VBC}
C {lab_pin.sym} 20 0 0 1 {name=p14 lab=VSS}
N 20 30 20 80 {lab=X1}
N 20 80 20 130 {lab=X1}
C {lab_pin.sym} 20 80 0 1 {name=p15 lab=X1}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 160 0 0 {name=MU1[31:0] l=8u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 160 0 0 {name=p16 lab=VBN}
C {lab_pin.sym} 20 160 0 1 {name=p17 lab=VSS}
N 20 190 20 240 {lab=S1}
C {lab_pin.sym} 20 240 0 1 {name=p18 lab=S1}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 0 0 0 {name=MC2 l=1u w=160u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
N 420 -30 420 -70 {lab=T2}
C {lab_pin.sym} 420 -70 0 1 {name=p19 lab=T2}
C {lab_pin.sym} 380 0 0 0 {name=p20 lab=VBC}
C {lab_pin.sym} 420 0 0 1 {name=p21 lab=VSS}
N 420 30 420 80 {lab=X2}
N 420 80 420 130 {lab=X2}
C {lab_pin.sym} 420 80 0 1 {name=p22 lab=X2}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 160 0 0 {name=MU2[31:0] l=8u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 380 160 0 0 {name=p23 lab=VBN}
C {lab_pin.sym} 420 160 0 1 {name=p24 lab=VSS}
N 420 190 420 240 {lab=S2}
C {lab_pin.sym} 420 240 0 1 {name=p25 lab=S2}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 0 0 0 {name=MC3 l=1u w=160u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
N 820 -30 820 -70 {lab=T3}
C {lab_pin.sym} 820 -70 0 1 {name=p26 lab=T3}
C {lab_pin.sym} 780 0 0 0 {name=p27 lab=VBC}
C {lab_pin.sym} 820 0 0 1 {name=p28 lab=VSS}
N 820 30 820 80 {lab=X3}
N 820 80 820 130 {lab=X3}
C {lab_pin.sym} 820 80 0 1 {name=p29 lab=X3}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 160 0 0 {name=MU3[31:0] l=8u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 780 160 0 0 {name=p30 lab=VBN}
C {lab_pin.sym} 820 160 0 1 {name=p31 lab=VSS}
N 820 190 820 240 {lab=S3}
C {lab_pin.sym} 820 240 0 1 {name=p32 lab=S3}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 0 0 0 {name=MC4 l=1u w=160u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1220 -30 1220 -70 {lab=T4}
C {lab_pin.sym} 1220 -70 0 1 {name=p33 lab=T4}
C {lab_pin.sym} 1180 0 0 0 {name=p34 lab=VBC}
C {lab_pin.sym} 1220 0 0 1 {name=p35 lab=VSS}
N 1220 30 1220 80 {lab=X4}
N 1220 80 1220 130 {lab=X4}
C {lab_pin.sym} 1220 80 0 1 {name=p36 lab=X4}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 160 0 0 {name=MU4[31:0] l=8u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 160 0 0 {name=p37 lab=VBN}
C {lab_pin.sym} 1220 160 0 1 {name=p38 lab=VSS}
N 1220 190 1220 240 {lab=S4}
C {lab_pin.sym} 1220 240 0 1 {name=p39 lab=S4}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 0 0 0 {name=MC5 l=1u w=160u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1620 -30 1620 -70 {lab=T5}
C {lab_pin.sym} 1620 -70 0 1 {name=p40 lab=T5}
C {lab_pin.sym} 1580 0 0 0 {name=p41 lab=VBC}
C {lab_pin.sym} 1620 0 0 1 {name=p42 lab=VSS}
N 1620 30 1620 80 {lab=X5}
N 1620 80 1620 130 {lab=X5}
C {lab_pin.sym} 1620 80 0 1 {name=p43 lab=X5}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 160 0 0 {name=MU5[31:0] l=8u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 160 0 0 {name=p44 lab=VBN}
C {lab_pin.sym} 1620 160 0 1 {name=p45 lab=VSS}
N 1620 190 1620 240 {lab=S5}
C {lab_pin.sym} 1620 240 0 1 {name=p46 lab=S5}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 0 0 0 {name=MC6 l=1u w=160u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2020 -30 2020 -70 {lab=T6}
C {lab_pin.sym} 2020 -70 0 1 {name=p47 lab=T6}
C {lab_pin.sym} 1980 0 0 0 {name=p48 lab=VBC}
C {lab_pin.sym} 2020 0 0 1 {name=p49 lab=VSS}
N 2020 30 2020 80 {lab=X6}
N 2020 80 2020 130 {lab=X6}
C {lab_pin.sym} 2020 80 0 1 {name=p50 lab=X6}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 160 0 0 {name=MU6[31:0] l=8u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 160 0 0 {name=p51 lab=VBN}
C {lab_pin.sym} 2020 160 0 1 {name=p52 lab=VSS}
N 2020 190 2020 240 {lab=S6}
C {lab_pin.sym} 2020 240 0 1 {name=p53 lab=S6}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 0 0 0 {name=MC7 l=1u w=160u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2420 -30 2420 -70 {lab=T7}
C {lab_pin.sym} 2420 -70 0 1 {name=p54 lab=T7}
C {lab_pin.sym} 2380 0 0 0 {name=p55 lab=VBC}
C {lab_pin.sym} 2420 0 0 1 {name=p56 lab=VSS}
N 2420 30 2420 80 {lab=X7}
N 2420 80 2420 130 {lab=X7}
C {lab_pin.sym} 2420 80 0 1 {name=p57 lab=X7}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 160 0 0 {name=MU7[31:0] l=8u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2380 160 0 0 {name=p58 lab=VBN}
C {lab_pin.sym} 2420 160 0 1 {name=p59 lab=VSS}
N 2420 190 2420 240 {lab=S7}
C {lab_pin.sym} 2420 240 0 1 {name=p60 lab=S7}
T {ladder feed: no cascode, the ladder holds LF at the reference leg's unit drain} 2700 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 0 0 0 {name=MC8 l=1u w=160u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2820 -30 2820 -70 {lab=VSS}
N 2760 -70 2820 -70 {lab=VSS}
N 2760 -70 2760 0 {lab=VSS}
N 2760 0 2780 0 {lab=VSS}
N 2820 30 2820 60 {lab=VSS}
C {lab_pin.sym} 2820 60 0 1 {name=p61 lab=VSS}
C {lab_pin.sym} 2820 0 0 1 {name=p62 lab=VSS}
C {lab_pin.sym} 2760 -70 0 0 {name=p63 lab=VSS}
T {MC8 is a dummy that keeps the cascode row regular} 2700 -150 0 0 0.2 0.2 {}
N 2820 130 2820 100 {lab=LF}
C {lab_pin.sym} 2820 100 0 1 {name=p64 lab=LF}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 160 0 0 {name=MU8[31:0] l=8u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2780 160 0 0 {name=p65 lab=VBN}
C {lab_pin.sym} 2820 160 0 1 {name=p66 lab=VSS}
N 2820 190 2820 240 {lab=S8}
C {lab_pin.sym} 2820 240 0 1 {name=p67 lab=S8}
T {MC1 to MC7: 160u/1u, deep in weak inversion, so the unit drains drop less than 25 mV with the output at 0.5 V (slow_hot)} 0 290 0 0 0.2 0.2 {}
T {MU1 to MU8: 5u/8u, 40 um2 of gate: gm/Id about 13 and 0.07 % a branch} 0 320 0 0 0.2 0.2 {}
T {degeneration row, 30 kOhm each, two a branch} 0 380 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 460 0 0 {name=RD1 w=2e-6 l=231.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 430 0 1 {name=p68 lab=VSS}
N 0 490 0 540 {lab=VSS}
C {sg13g2_pr/rppd.sym} 200 460 0 0 {name=R1A w=2e-6 l=231.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 430 0 1 {name=p69 lab=S1}
N 200 490 200 540 {lab=VSS}
C {sg13g2_pr/rppd.sym} 400 460 0 0 {name=R2A w=2e-6 l=231.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 430 0 1 {name=p70 lab=S2}
N 400 490 400 540 {lab=VSS}
C {sg13g2_pr/rppd.sym} 600 460 0 0 {name=R3A w=2e-6 l=231.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 430 0 1 {name=p71 lab=S3}
N 600 490 600 540 {lab=VSS}
C {sg13g2_pr/rppd.sym} 800 460 0 0 {name=R4A w=2e-6 l=231.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 430 0 1 {name=p72 lab=S4}
N 800 490 800 540 {lab=VSS}
C {sg13g2_pr/rppd.sym} 1000 460 0 0 {name=R5A w=2e-6 l=231.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 430 0 1 {name=p73 lab=S5}
N 1000 490 1000 540 {lab=VSS}
C {sg13g2_pr/rppd.sym} 1200 460 0 0 {name=R6A w=2e-6 l=231.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 430 0 1 {name=p74 lab=S6}
N 1200 490 1200 540 {lab=VSS}
C {sg13g2_pr/rppd.sym} 1400 460 0 0 {name=R7A w=2e-6 l=231.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 430 0 1 {name=p75 lab=S7}
N 1400 490 1400 540 {lab=VSS}
C {sg13g2_pr/rppd.sym} 1600 460 0 0 {name=R8A w=2e-6 l=231.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 430 0 1 {name=p76 lab=S8}
N 1600 490 1600 540 {lab=VSS}
C {sg13g2_pr/rppd.sym} 1800 460 0 0 {name=R8B w=2e-6 l=231.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 430 0 1 {name=p77 lab=S8}
N 1800 490 1800 540 {lab=VSS}
C {sg13g2_pr/rppd.sym} 2000 460 0 0 {name=R7B w=2e-6 l=231.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 430 0 1 {name=p78 lab=S7}
N 2000 490 2000 540 {lab=VSS}
C {sg13g2_pr/rppd.sym} 2200 460 0 0 {name=R6B w=2e-6 l=231.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2200 430 0 1 {name=p79 lab=S6}
N 2200 490 2200 540 {lab=VSS}
C {sg13g2_pr/rppd.sym} 2400 460 0 0 {name=R5B w=2e-6 l=231.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 430 0 1 {name=p80 lab=S5}
N 2400 490 2400 540 {lab=VSS}
C {sg13g2_pr/rppd.sym} 2600 460 0 0 {name=R4B w=2e-6 l=231.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2600 430 0 1 {name=p81 lab=S4}
N 2600 490 2600 540 {lab=VSS}
C {sg13g2_pr/rppd.sym} 2800 460 0 0 {name=R3B w=2e-6 l=231.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2800 430 0 1 {name=p82 lab=S3}
N 2800 490 2800 540 {lab=VSS}
C {sg13g2_pr/rppd.sym} 3000 460 0 0 {name=R2B w=2e-6 l=231.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3000 430 0 1 {name=p83 lab=S2}
N 3000 490 3000 540 {lab=VSS}
C {sg13g2_pr/rppd.sym} 3200 460 0 0 {name=R1B w=2e-6 l=231.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3200 430 0 1 {name=p84 lab=S1}
N 3200 490 3200 540 {lab=VSS}
C {sg13g2_pr/rppd.sym} 3400 460 0 0 {name=RD2 w=2e-6 l=231.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3400 430 0 1 {name=p85 lab=VSS}
N 3400 490 3400 540 {lab=VSS}
N 0 540 200 540 {lab=VSS}
N 200 540 400 540 {lab=VSS}
N 400 540 600 540 {lab=VSS}
N 600 540 800 540 {lab=VSS}
N 800 540 1000 540 {lab=VSS}
N 1000 540 1200 540 {lab=VSS}
N 1200 540 1400 540 {lab=VSS}
N 1400 540 1600 540 {lab=VSS}
N 1600 540 1800 540 {lab=VSS}
N 1800 540 2000 540 {lab=VSS}
N 2000 540 2200 540 {lab=VSS}
N 2200 540 2400 540 {lab=VSS}
N 2400 540 2600 540 {lab=VSS}
N 2600 540 2800 540 {lab=VSS}
N 2800 540 3000 540 {lab=VSS}
N 3000 540 3200 540 {lab=VSS}
N 3200 540 3400 540 {lab=VSS}
C {lab_pin.sym} 0 540 0 0 {name=p86 lab=VSS}
T {drawn in this order, so every branch has its centroid at the row centre: dummy 1 2 3 4 5 6 7 8 8 7 6 5 4 3 2 1 dummy} 0 570 0 0 0.2 0.2 {}
T {2 um wide for 0.04 % a branch. At 1 um the pair alone gave 0.086 %.} 0 600 0 0 0.2 0.2 {}
T {dummy ring of the 16 x 16 unit grid} 0 680 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 780 0 0 {name=MD[67:0] l=8u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 20 750 20 720 {lab=VSS}
N -40 720 20 720 {lab=VSS}
N -40 720 -40 780 {lab=VSS}
N -40 780 -20 780 {lab=VSS}
N 20 810 20 840 {lab=VSS}
C {lab_pin.sym} 20 840 0 1 {name=p87 lab=VSS}
C {lab_pin.sym} 20 780 0 1 {name=p88 lab=VSS}
C {lab_pin.sym} -40 720 0 0 {name=p89 lab=VSS}
