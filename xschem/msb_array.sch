v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Written by python3 -m xschem.generate (make schematics) from xschem/generate/msb_array.py. Edit that file, not this sheet.} -400 -260 0 0 0.2 0.2 {}
T {MSB branch array} -400 -220 0 0 0.5 0.5 {}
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
T {branch cascodes over unit sinks, 32 a branch} 0 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MC1 l=1u w=160u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=p12 lab=T1}
C {lab_pin.sym} -20 0 0 0 {name=p13 lab=VBC}
C {lab_pin.sym} 20 30 0 1 {name=p14 lab=X1}
C {lab_pin.sym} 20 0 0 1 {name=p15 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 160 0 0 {name=MU1[31:0] l=8u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 130 0 1 {name=p16 lab=X1}
C {lab_pin.sym} -20 160 0 0 {name=p17 lab=VBN}
C {lab_pin.sym} 20 190 0 1 {name=p18 lab=S1}
C {lab_pin.sym} 20 160 0 1 {name=p19 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 350 0 0 0 {name=MC2 l=1u w=160u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 370 -30 0 1 {name=p20 lab=T2}
C {lab_pin.sym} 330 0 0 0 {name=p21 lab=VBC}
C {lab_pin.sym} 370 30 0 1 {name=p22 lab=X2}
C {lab_pin.sym} 370 0 0 1 {name=p23 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 350 160 0 0 {name=MU2[31:0] l=8u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 370 130 0 1 {name=p24 lab=X2}
C {lab_pin.sym} 330 160 0 0 {name=p25 lab=VBN}
C {lab_pin.sym} 370 190 0 1 {name=p26 lab=S2}
C {lab_pin.sym} 370 160 0 1 {name=p27 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 0 0 0 {name=MC3 l=1u w=160u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -30 0 1 {name=p28 lab=T3}
C {lab_pin.sym} 680 0 0 0 {name=p29 lab=VBC}
C {lab_pin.sym} 720 30 0 1 {name=p30 lab=X3}
C {lab_pin.sym} 720 0 0 1 {name=p31 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 160 0 0 {name=MU3[31:0] l=8u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 130 0 1 {name=p32 lab=X3}
C {lab_pin.sym} 680 160 0 0 {name=p33 lab=VBN}
C {lab_pin.sym} 720 190 0 1 {name=p34 lab=S3}
C {lab_pin.sym} 720 160 0 1 {name=p35 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1050 0 0 0 {name=MC4 l=1u w=160u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1070 -30 0 1 {name=p36 lab=T4}
C {lab_pin.sym} 1030 0 0 0 {name=p37 lab=VBC}
C {lab_pin.sym} 1070 30 0 1 {name=p38 lab=X4}
C {lab_pin.sym} 1070 0 0 1 {name=p39 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1050 160 0 0 {name=MU4[31:0] l=8u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1070 130 0 1 {name=p40 lab=X4}
C {lab_pin.sym} 1030 160 0 0 {name=p41 lab=VBN}
C {lab_pin.sym} 1070 190 0 1 {name=p42 lab=S4}
C {lab_pin.sym} 1070 160 0 1 {name=p43 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 0 0 0 {name=MC5 l=1u w=160u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 1 {name=p44 lab=T5}
C {lab_pin.sym} 1380 0 0 0 {name=p45 lab=VBC}
C {lab_pin.sym} 1420 30 0 1 {name=p46 lab=X5}
C {lab_pin.sym} 1420 0 0 1 {name=p47 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 160 0 0 {name=MU5[31:0] l=8u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 130 0 1 {name=p48 lab=X5}
C {lab_pin.sym} 1380 160 0 0 {name=p49 lab=VBN}
C {lab_pin.sym} 1420 190 0 1 {name=p50 lab=S5}
C {lab_pin.sym} 1420 160 0 1 {name=p51 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1750 0 0 0 {name=MC6 l=1u w=160u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1770 -30 0 1 {name=p52 lab=T6}
C {lab_pin.sym} 1730 0 0 0 {name=p53 lab=VBC}
C {lab_pin.sym} 1770 30 0 1 {name=p54 lab=X6}
C {lab_pin.sym} 1770 0 0 1 {name=p55 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1750 160 0 0 {name=MU6[31:0] l=8u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1770 130 0 1 {name=p56 lab=X6}
C {lab_pin.sym} 1730 160 0 0 {name=p57 lab=VBN}
C {lab_pin.sym} 1770 190 0 1 {name=p58 lab=S6}
C {lab_pin.sym} 1770 160 0 1 {name=p59 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 0 0 0 {name=MC7 l=1u w=160u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 1 {name=p60 lab=T7}
C {lab_pin.sym} 2080 0 0 0 {name=p61 lab=VBC}
C {lab_pin.sym} 2120 30 0 1 {name=p62 lab=X7}
C {lab_pin.sym} 2120 0 0 1 {name=p63 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 160 0 0 {name=MU7[31:0] l=8u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 130 0 1 {name=p64 lab=X7}
C {lab_pin.sym} 2080 160 0 0 {name=p65 lab=VBN}
C {lab_pin.sym} 2120 190 0 1 {name=p66 lab=S7}
C {lab_pin.sym} 2120 160 0 1 {name=p67 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2450 0 0 0 {name=MC8 l=1u w=160u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2470 -30 0 1 {name=p68 lab=VSS}
C {lab_pin.sym} 2430 0 0 0 {name=p69 lab=VSS}
C {lab_pin.sym} 2470 30 0 1 {name=p70 lab=VSS}
C {lab_pin.sym} 2470 0 0 1 {name=p71 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2450 160 0 0 {name=MU8[31:0] l=8u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2470 130 0 1 {name=p72 lab=LF}
C {lab_pin.sym} 2430 160 0 0 {name=p73 lab=VBN}
C {lab_pin.sym} 2470 190 0 1 {name=p74 lab=S8}
C {lab_pin.sym} 2470 160 0 1 {name=p75 lab=VSS}
T {MC1 to MC8: 160u/1u, deep in weak inversion, so the unit drains drop less than 25 mV with the output at 0.5 V (slow_hot)} 0 220 0 0 0.2 0.2 {}
T {MU1 to MU8: 5u/8u, 40 um2 of gate: gm/Id about 13 and 0.07 % a branch} 0 250 0 0 0.2 0.2 {}
T {degeneration row, 30 kOhm each, two a branch} 0 360 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 440 0 0 {name=RD1 w=2e-6 l=231.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 410 0 1 {name=p76 lab=VSS}
C {lab_pin.sym} 0 470 0 1 {name=p77 lab=VSS}
C {sg13g2_pr/rppd.sym} 350 440 0 0 {name=R1A w=2e-6 l=231.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 350 410 0 1 {name=p78 lab=S1}
C {lab_pin.sym} 350 470 0 1 {name=p79 lab=VSS}
C {sg13g2_pr/rppd.sym} 700 440 0 0 {name=R2A w=2e-6 l=231.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 410 0 1 {name=p80 lab=S2}
C {lab_pin.sym} 700 470 0 1 {name=p81 lab=VSS}
C {sg13g2_pr/rppd.sym} 1050 440 0 0 {name=R3A w=2e-6 l=231.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1050 410 0 1 {name=p82 lab=S3}
C {lab_pin.sym} 1050 470 0 1 {name=p83 lab=VSS}
C {sg13g2_pr/rppd.sym} 1400 440 0 0 {name=R4A w=2e-6 l=231.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 410 0 1 {name=p84 lab=S4}
C {lab_pin.sym} 1400 470 0 1 {name=p85 lab=VSS}
C {sg13g2_pr/rppd.sym} 1750 440 0 0 {name=R5A w=2e-6 l=231.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1750 410 0 1 {name=p86 lab=S5}
C {lab_pin.sym} 1750 470 0 1 {name=p87 lab=VSS}
C {sg13g2_pr/rppd.sym} 2100 440 0 0 {name=R6A w=2e-6 l=231.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 410 0 1 {name=p88 lab=S6}
C {lab_pin.sym} 2100 470 0 1 {name=p89 lab=VSS}
C {sg13g2_pr/rppd.sym} 2450 440 0 0 {name=R7A w=2e-6 l=231.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2450 410 0 1 {name=p90 lab=S7}
C {lab_pin.sym} 2450 470 0 1 {name=p91 lab=VSS}
C {sg13g2_pr/rppd.sym} 2800 440 0 0 {name=R8A w=2e-6 l=231.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2800 410 0 1 {name=p92 lab=S8}
C {lab_pin.sym} 2800 470 0 1 {name=p93 lab=VSS}
C {sg13g2_pr/rppd.sym} 3150 440 0 0 {name=R8B w=2e-6 l=231.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3150 410 0 1 {name=p94 lab=S8}
C {lab_pin.sym} 3150 470 0 1 {name=p95 lab=VSS}
C {sg13g2_pr/rppd.sym} 3500 440 0 0 {name=R7B w=2e-6 l=231.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3500 410 0 1 {name=p96 lab=S7}
C {lab_pin.sym} 3500 470 0 1 {name=p97 lab=VSS}
C {sg13g2_pr/rppd.sym} 3850 440 0 0 {name=R6B w=2e-6 l=231.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3850 410 0 1 {name=p98 lab=S6}
C {lab_pin.sym} 3850 470 0 1 {name=p99 lab=VSS}
C {sg13g2_pr/rppd.sym} 4200 440 0 0 {name=R5B w=2e-6 l=231.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4200 410 0 1 {name=p100 lab=S5}
C {lab_pin.sym} 4200 470 0 1 {name=p101 lab=VSS}
C {sg13g2_pr/rppd.sym} 4550 440 0 0 {name=R4B w=2e-6 l=231.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4550 410 0 1 {name=p102 lab=S4}
C {lab_pin.sym} 4550 470 0 1 {name=p103 lab=VSS}
C {sg13g2_pr/rppd.sym} 4900 440 0 0 {name=R3B w=2e-6 l=231.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4900 410 0 1 {name=p104 lab=S3}
C {lab_pin.sym} 4900 470 0 1 {name=p105 lab=VSS}
C {sg13g2_pr/rppd.sym} 5250 440 0 0 {name=R2B w=2e-6 l=231.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 5250 410 0 1 {name=p106 lab=S2}
C {lab_pin.sym} 5250 470 0 1 {name=p107 lab=VSS}
C {sg13g2_pr/rppd.sym} 5600 440 0 0 {name=R1B w=2e-6 l=231.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 5600 410 0 1 {name=p108 lab=S1}
C {lab_pin.sym} 5600 470 0 1 {name=p109 lab=VSS}
C {sg13g2_pr/rppd.sym} 5950 440 0 0 {name=RD2 w=2e-6 l=231.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 5950 410 0 1 {name=p110 lab=VSS}
C {lab_pin.sym} 5950 470 0 1 {name=p111 lab=VSS}
T {common-centroid order: dummy 1 2 3 4 5 6 7 8 8 7 6 5 4 3 2 1 dummy (8 is the ladder feed)} 0 500 0 0 0.2 0.2 {}
T {2 um wide for 0.04 % a branch. At 1 um the pair alone gave 0.086 %.} 0 530 0 0 0.2 0.2 {}
T {dummy ring of the 16 x 16 unit grid} 0 640 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 720 0 0 {name=MD[67:0] l=8u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 690 0 1 {name=p112 lab=VSS}
C {lab_pin.sym} -20 720 0 0 {name=p113 lab=VSS}
C {lab_pin.sym} 20 750 0 1 {name=p114 lab=VSS}
C {lab_pin.sym} 20 720 0 1 {name=p115 lab=VSS}
