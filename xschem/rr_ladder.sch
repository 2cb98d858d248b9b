v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Written by python3 -m xschem.generate (make schematics) from xschem/generate/rr_ladder.py. Edit that file, not this sheet.} -400 -260 0 0 0.2 0.2 {}
T {R-2R ladder, R = 8 kOhm, with dummy switches} -400 -220 0 0 0.5 0.5 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 40 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 80 0 0 {name=p3 lab=TOP}
C {iopin.sym} -400 120 0 0 {name=p4 lab=L0}
C {iopin.sym} -400 160 0 0 {name=p5 lab=L1}
C {iopin.sym} -400 200 0 0 {name=p6 lab=L2}
C {iopin.sym} -400 240 0 0 {name=p7 lab=L3}
C {iopin.sym} -400 280 0 0 {name=p8 lab=L4}
C {iopin.sym} -400 320 0 0 {name=p9 lab=L5}
C {iopin.sym} -400 360 0 0 {name=p10 lab=L6}
C {iopin.sym} -400 400 0 0 {name=p11 lab=DUMP}
T {2R legs, L6 from TOP} 0 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=RLA0 w=2.5e-6 l=77.02e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 1 {name=p12 lab=N0}
C {lab_pin.sym} 0 30 0 1 {name=p13 lab=M0}
C {sg13g2_pr/rppd.sym} 0 160 0 0 {name=RLB0 w=2.5e-6 l=77.02e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 130 0 1 {name=p14 lab=M0}
C {lab_pin.sym} 0 190 0 1 {name=p15 lab=L0}
C {sg13g2_pr/rppd.sym} 350 0 0 0 {name=RLA1 w=2.5e-6 l=77.02e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 350 -30 0 1 {name=p16 lab=N1}
C {lab_pin.sym} 350 30 0 1 {name=p17 lab=M1}
C {sg13g2_pr/rppd.sym} 350 160 0 0 {name=RLB1 w=2.5e-6 l=77.02e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 350 130 0 1 {name=p18 lab=M1}
C {lab_pin.sym} 350 190 0 1 {name=p19 lab=L1}
C {sg13g2_pr/rppd.sym} 700 0 0 0 {name=RLA2 w=2.5e-6 l=77.02e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 -30 0 1 {name=p20 lab=N2}
C {lab_pin.sym} 700 30 0 1 {name=p21 lab=M2}
C {sg13g2_pr/rppd.sym} 700 160 0 0 {name=RLB2 w=2.5e-6 l=77.02e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 130 0 1 {name=p22 lab=M2}
C {lab_pin.sym} 700 190 0 1 {name=p23 lab=L2}
C {sg13g2_pr/rppd.sym} 1050 0 0 0 {name=RLA3 w=2.5e-6 l=77.02e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1050 -30 0 1 {name=p24 lab=N3}
C {lab_pin.sym} 1050 30 0 1 {name=p25 lab=M3}
C {sg13g2_pr/rppd.sym} 1050 160 0 0 {name=RLB3 w=2.5e-6 l=77.02e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1050 130 0 1 {name=p26 lab=M3}
C {lab_pin.sym} 1050 190 0 1 {name=p27 lab=L3}
C {sg13g2_pr/rppd.sym} 1400 0 0 0 {name=RLA4 w=2.5e-6 l=77.02e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 -30 0 1 {name=p28 lab=N4}
C {lab_pin.sym} 1400 30 0 1 {name=p29 lab=M4}
C {sg13g2_pr/rppd.sym} 1400 160 0 0 {name=RLB4 w=2.5e-6 l=77.02e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 130 0 1 {name=p30 lab=M4}
C {lab_pin.sym} 1400 190 0 1 {name=p31 lab=L4}
C {sg13g2_pr/rppd.sym} 1750 0 0 0 {name=RLA5 w=2.5e-6 l=77.02e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1750 -30 0 1 {name=p32 lab=N5}
C {lab_pin.sym} 1750 30 0 1 {name=p33 lab=M5}
C {sg13g2_pr/rppd.sym} 1750 160 0 0 {name=RLB5 w=2.5e-6 l=77.02e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1750 130 0 1 {name=p34 lab=M5}
C {lab_pin.sym} 1750 190 0 1 {name=p35 lab=L5}
C {sg13g2_pr/rppd.sym} 2100 0 0 0 {name=RLA6 w=2.5e-6 l=77.02e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 -30 0 1 {name=p36 lab=TOP}
C {lab_pin.sym} 2100 30 0 1 {name=p37 lab=M6}
C {sg13g2_pr/rppd.sym} 2100 160 0 0 {name=RLB6 w=2.5e-6 l=77.02e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 130 0 1 {name=p38 lab=M6}
C {lab_pin.sym} 2100 190 0 1 {name=p39 lab=L6}
T {RLA0: unit 8 kOhm, 193 um2 for 0.13 %} 0 220 0 0 0.2 0.2 {}
T {series arms, dummy at the NODE end} 0 330 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 410 0 0 {name=RS0 w=2.5e-6 l=77.02e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 380 0 1 {name=p40 lab=N1}
C {lab_pin.sym} 0 440 0 1 {name=p41 lab=A0}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 570 0 0 {name=MDA0[1:0] l=0.45u w=40u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 540 0 1 {name=p42 lab=N0}
C {lab_pin.sym} -20 570 0 0 {name=p43 lab=VDD}
C {lab_pin.sym} 20 600 0 1 {name=p44 lab=A0}
C {lab_pin.sym} 20 570 0 1 {name=p45 lab=VSS}
C {sg13g2_pr/rppd.sym} 350 410 0 0 {name=RS1 w=2.5e-6 l=77.02e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 350 380 0 1 {name=p46 lab=N2}
C {lab_pin.sym} 350 440 0 1 {name=p47 lab=A1}
C {sg13g2_pr/sg13_hv_nmos.sym} 350 570 0 0 {name=MDA1[1:0] l=0.45u w=40u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 370 540 0 1 {name=p48 lab=N1}
C {lab_pin.sym} 330 570 0 0 {name=p49 lab=VDD}
C {lab_pin.sym} 370 600 0 1 {name=p50 lab=A1}
C {lab_pin.sym} 370 570 0 1 {name=p51 lab=VSS}
C {sg13g2_pr/rppd.sym} 700 410 0 0 {name=RS2 w=2.5e-6 l=77.02e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 380 0 1 {name=p52 lab=N3}
C {lab_pin.sym} 700 440 0 1 {name=p53 lab=A2}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 570 0 0 {name=MDA2[1:0] l=0.45u w=40u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 540 0 1 {name=p54 lab=N2}
C {lab_pin.sym} 680 570 0 0 {name=p55 lab=VDD}
C {lab_pin.sym} 720 600 0 1 {name=p56 lab=A2}
C {lab_pin.sym} 720 570 0 1 {name=p57 lab=VSS}
C {sg13g2_pr/rppd.sym} 1050 410 0 0 {name=RS3 w=2.5e-6 l=77.02e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1050 380 0 1 {name=p58 lab=N4}
C {lab_pin.sym} 1050 440 0 1 {name=p59 lab=A3}
C {sg13g2_pr/sg13_hv_nmos.sym} 1050 570 0 0 {name=MDA3[1:0] l=0.45u w=40u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1070 540 0 1 {name=p60 lab=N3}
C {lab_pin.sym} 1030 570 0 0 {name=p61 lab=VDD}
C {lab_pin.sym} 1070 600 0 1 {name=p62 lab=A3}
C {lab_pin.sym} 1070 570 0 1 {name=p63 lab=VSS}
C {sg13g2_pr/rppd.sym} 1400 410 0 0 {name=RS4 w=2.5e-6 l=77.02e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 380 0 1 {name=p64 lab=N5}
C {lab_pin.sym} 1400 440 0 1 {name=p65 lab=A4}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 570 0 0 {name=MDA4[1:0] l=0.45u w=40u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 540 0 1 {name=p66 lab=N4}
C {lab_pin.sym} 1380 570 0 0 {name=p67 lab=VDD}
C {lab_pin.sym} 1420 600 0 1 {name=p68 lab=A4}
C {lab_pin.sym} 1420 570 0 1 {name=p69 lab=VSS}
C {sg13g2_pr/rppd.sym} 1750 410 0 0 {name=RS5 w=2.5e-6 l=77.02e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1750 380 0 1 {name=p70 lab=TOP}
C {lab_pin.sym} 1750 440 0 1 {name=p71 lab=A5}
C {sg13g2_pr/sg13_hv_nmos.sym} 1750 570 0 0 {name=MDA5[1:0] l=0.45u w=40u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1770 540 0 1 {name=p72 lab=N5}
C {lab_pin.sym} 1730 570 0 0 {name=p73 lab=VDD}
C {lab_pin.sym} 1770 600 0 1 {name=p74 lab=A5}
C {lab_pin.sym} 1770 570 0 1 {name=p75 lab=VSS}
T {MDA0[1:0]: half a leg switch, two leg-size devices} 0 630 0 0 0.2 0.2 {}
T {2R termination to DUMP} 0 740 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 820 0 0 {name=RT0 w=2.5e-6 l=77.02e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 790 0 1 {name=p76 lab=N0}
C {lab_pin.sym} 0 850 0 1 {name=p77 lab=TM}
C {sg13g2_pr/rppd.sym} 350 820 0 0 {name=RT1 w=2.5e-6 l=77.02e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 350 790 0 1 {name=p78 lab=TM}
C {lab_pin.sym} 350 850 0 1 {name=p79 lab=TD}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 820 0 0 {name=MDT l=0.45u w=40u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 790 0 1 {name=p80 lab=DUMP}
C {lab_pin.sym} 680 820 0 0 {name=p81 lab=VDD}
C {lab_pin.sym} 720 850 0 1 {name=p82 lab=TD}
C {lab_pin.sym} 720 820 0 1 {name=p83 lab=VSS}
T {MDT: one leg switch, as in every leg} 700 880 0 0 0.2 0.2 {}
