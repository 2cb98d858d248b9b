v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {R-2R ladder, R = 8 kOhm, with dummy switches} -300 -1420 0 0 0.5 0.5 {}
T {every resistor is one 8 kOhm unit, 2.5u x 77.02u (193 um2, 0.13 %)} 400 -1300 0 0 0.2 0.2 {}
T {MDA: half a leg switch in every series arm, two leg-size devices in parallel} 400 -1270 0 0 0.2 0.2 {}
T {MDT: one leg switch in the termination, as in every leg} 400 -1240 0 0 0.2 0.2 {}
T {legs: L6 from TOP, L0 from the NODE end} 400 -1210 0 0 0.2 0.2 {}
C {iopin.sym} -300 -1340 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 -1310 0 0 {name=p2 lab=VSS}
C {iopin.sym} 0 -1260 3 0 {name=p3 lab=TOP}
C {iopin.sym} 240 120 1 0 {name=p4 lab=L0}
C {iopin.sym} 240 -80 1 0 {name=p5 lab=L1}
C {iopin.sym} 240 -280 1 0 {name=p6 lab=L2}
C {iopin.sym} 240 -480 1 0 {name=p7 lab=L3}
C {iopin.sym} 240 -680 1 0 {name=p8 lab=L4}
C {iopin.sym} 240 -880 1 0 {name=p9 lab=L5}
C {iopin.sym} 240 -1080 1 0 {name=p10 lab=L6}
C {iopin.sym} 0 220 1 0 {name=p11 lab=DUMP}
N 0 -1200 0 -1260 {lab=TOP}
C {sg13g2_pr/rppd.sym} 240 30 0 0 {name=RLA0 w=2.5e-6 l=77.02e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 240 90 0 0 {name=RLB0 w=2.5e-6 l=77.02e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
N 0 0 240 0 {lab=N0}
C {lab_pin.sym} 240 60 0 1 {name=lm0 lab=M0}
C {sg13g2_pr/rppd.sym} 240 -170 0 0 {name=RLA1 w=2.5e-6 l=77.02e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 240 -110 0 0 {name=RLB1 w=2.5e-6 l=77.02e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
N 0 -200 240 -200 {lab=N1}
C {lab_pin.sym} 240 -140 0 1 {name=lm1 lab=M1}
C {sg13g2_pr/rppd.sym} 240 -370 0 0 {name=RLA2 w=2.5e-6 l=77.02e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 240 -310 0 0 {name=RLB2 w=2.5e-6 l=77.02e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
N 0 -400 240 -400 {lab=N2}
C {lab_pin.sym} 240 -340 0 1 {name=lm2 lab=M2}
C {sg13g2_pr/rppd.sym} 240 -570 0 0 {name=RLA3 w=2.5e-6 l=77.02e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 240 -510 0 0 {name=RLB3 w=2.5e-6 l=77.02e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
N 0 -600 240 -600 {lab=N3}
C {lab_pin.sym} 240 -540 0 1 {name=lm3 lab=M3}
C {sg13g2_pr/rppd.sym} 240 -770 0 0 {name=RLA4 w=2.5e-6 l=77.02e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 240 -710 0 0 {name=RLB4 w=2.5e-6 l=77.02e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
N 0 -800 240 -800 {lab=N4}
C {lab_pin.sym} 240 -740 0 1 {name=lm4 lab=M4}
C {sg13g2_pr/rppd.sym} 240 -970 0 0 {name=RLA5 w=2.5e-6 l=77.02e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 240 -910 0 0 {name=RLB5 w=2.5e-6 l=77.02e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
N 0 -1000 240 -1000 {lab=N5}
C {lab_pin.sym} 240 -940 0 1 {name=lm5 lab=M5}
C {sg13g2_pr/rppd.sym} 240 -1170 0 0 {name=RLA6 w=2.5e-6 l=77.02e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 240 -1110 0 0 {name=RLB6 w=2.5e-6 l=77.02e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
N 0 -1200 240 -1200 {lab=TOP}
C {lab_pin.sym} 240 -1140 0 1 {name=lm6 lab=M6}
C {lab_pin.sym} 0 -200 0 0 {name=ln1 lab=N1}
C {lab_pin.sym} 0 -400 0 0 {name=ln2 lab=N2}
C {lab_pin.sym} 0 -600 0 0 {name=ln3 lab=N3}
C {lab_pin.sym} 0 -800 0 0 {name=ln4 lab=N4}
C {lab_pin.sym} 0 -1000 0 0 {name=ln5 lab=N5}
C {sg13g2_pr/sg13_hv_nmos.sym} 20 -30 2 0 {name=MDA0 l=0.45u w=40u ng=8 m=2 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 40 -30 0 1 {name=lg0 lab=VDD}
C {lab_pin.sym} 0 -30 0 0 {name=lb0 lab=VSS}
C {sg13g2_pr/rppd.sym} 0 -170 0 0 {name=RS0 w=2.5e-6 l=77.02e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
N 0 -60 0 -100 {lab=A0}
N 0 -100 0 -140 {lab=A0}
C {lab_pin.sym} 0 -100 0 0 {name=la0 lab=A0}
C {sg13g2_pr/sg13_hv_nmos.sym} 20 -230 2 0 {name=MDA1 l=0.45u w=40u ng=8 m=2 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 40 -230 0 1 {name=lg1 lab=VDD}
C {lab_pin.sym} 0 -230 0 0 {name=lb1 lab=VSS}
C {sg13g2_pr/rppd.sym} 0 -370 0 0 {name=RS1 w=2.5e-6 l=77.02e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
N 0 -260 0 -300 {lab=A1}
N 0 -300 0 -340 {lab=A1}
C {lab_pin.sym} 0 -300 0 0 {name=la1 lab=A1}
C {sg13g2_pr/sg13_hv_nmos.sym} 20 -430 2 0 {name=MDA2 l=0.45u w=40u ng=8 m=2 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 40 -430 0 1 {name=lg2 lab=VDD}
C {lab_pin.sym} 0 -430 0 0 {name=lb2 lab=VSS}
C {sg13g2_pr/rppd.sym} 0 -570 0 0 {name=RS2 w=2.5e-6 l=77.02e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
N 0 -460 0 -500 {lab=A2}
N 0 -500 0 -540 {lab=A2}
C {lab_pin.sym} 0 -500 0 0 {name=la2 lab=A2}
C {sg13g2_pr/sg13_hv_nmos.sym} 20 -630 2 0 {name=MDA3 l=0.45u w=40u ng=8 m=2 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 40 -630 0 1 {name=lg3 lab=VDD}
C {lab_pin.sym} 0 -630 0 0 {name=lb3 lab=VSS}
C {sg13g2_pr/rppd.sym} 0 -770 0 0 {name=RS3 w=2.5e-6 l=77.02e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
N 0 -660 0 -700 {lab=A3}
N 0 -700 0 -740 {lab=A3}
C {lab_pin.sym} 0 -700 0 0 {name=la3 lab=A3}
C {sg13g2_pr/sg13_hv_nmos.sym} 20 -830 2 0 {name=MDA4 l=0.45u w=40u ng=8 m=2 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 40 -830 0 1 {name=lg4 lab=VDD}
C {lab_pin.sym} 0 -830 0 0 {name=lb4 lab=VSS}
C {sg13g2_pr/rppd.sym} 0 -970 0 0 {name=RS4 w=2.5e-6 l=77.02e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
N 0 -860 0 -900 {lab=A4}
N 0 -900 0 -940 {lab=A4}
C {lab_pin.sym} 0 -900 0 0 {name=la4 lab=A4}
C {sg13g2_pr/sg13_hv_nmos.sym} 20 -1030 2 0 {name=MDA5 l=0.45u w=40u ng=8 m=2 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 40 -1030 0 1 {name=lg5 lab=VDD}
C {lab_pin.sym} 0 -1030 0 0 {name=lb5 lab=VSS}
C {sg13g2_pr/rppd.sym} 0 -1170 0 0 {name=RS5 w=2.5e-6 l=77.02e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
N 0 -1060 0 -1100 {lab=A5}
N 0 -1100 0 -1140 {lab=A5}
C {lab_pin.sym} 0 -1100 0 0 {name=la5 lab=A5}
C {lab_pin.sym} 0 0 0 0 {name=ln0 lab=N0}
C {sg13g2_pr/rppd.sym} 0 30 0 0 {name=RT0 w=2.5e-6 l=77.02e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 0 90 0 0 {name=RT1 w=2.5e-6 l=77.02e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 60 0 0 {name=ltm lab=TM}
C {sg13g2_pr/sg13_hv_nmos.sym} 20 150 2 0 {name=MDT l=0.45u w=40u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 40 150 0 1 {name=lgt lab=VDD}
C {lab_pin.sym} 0 150 0 0 {name=lbt lab=VSS}
C {lab_pin.sym} 0 120 0 1 {name=ltd lab=TD}
N 0 180 0 220 {lab=DUMP}
