v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Written by python3 -m xschem.generate (make schematics) from xschem/generate/bias_mirror.py. Edit that file, not this sheet.} -400 -260 0 0 0.2 0.2 {}
T {Bias mirror} -400 -220 0 0 0.5 0.5 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 40 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 80 0 0 {name=p3 lab=IREF}
C {opin.sym} -400 120 0 0 {name=p4 lab=VBN}
C {opin.sym} -400 160 0 0 {name=p5 lab=VBC}
C {opin.sym} -400 200 0 0 {name=p6 lab=VBP}
C {opin.sym} -400 240 0 0 {name=p7 lab=XR}
T {reference leg, 25 units for 10 uA} 0 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=RSH w=1e-6 l=85.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 1 {name=p8 lab=IREF}
C {lab_pin.sym} 0 30 0 1 {name=p9 lab=VBN}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 160 0 0 {name=MCR l=1u w=120u ng=12 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 130 0 1 {name=p10 lab=VBN}
C {lab_pin.sym} -20 160 0 0 {name=p11 lab=IREF}
C {lab_pin.sym} 20 190 0 1 {name=p12 lab=XR}
C {lab_pin.sym} 20 160 0 1 {name=p13 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 320 0 0 {name=MR[24:0] l=8u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 290 0 1 {name=p14 lab=XR}
C {lab_pin.sym} -20 320 0 0 {name=p15 lab=VBN}
C {lab_pin.sym} 20 350 0 1 {name=p16 lab=SR}
C {lab_pin.sym} 20 320 0 1 {name=p17 lab=VSS}
C {sg13g2_pr/rppd.sym} 350 0 0 0 {name=RR1 w=2e-6 l=296.0e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 350 -30 0 1 {name=p18 lab=SR}
C {lab_pin.sym} 350 30 0 1 {name=p19 lab=VSS}
C {sg13g2_pr/rppd.sym} 350 160 0 0 {name=RR2 w=2e-6 l=296.0e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 350 130 0 1 {name=p20 lab=SR}
C {lab_pin.sym} 350 190 0 1 {name=p21 lab=VSS}
T {RSH: puts the cascode gate 0.22 V above VBN, so the unit drains sit near 0.43 V} 0 380 0 0 0.2 0.2 {}
T {MCR: branch cascode density at 10 uA} 0 410 0 0 0.2 0.2 {}
T {MCR: gate from IREF, not VDD, so the leg conducts while VDD ramps} 0 440 0 0 0.2 0.2 {}
T {RR1: 32/25 of a branch resistor, so geometry sets 12.8 uA / 10 uA} 350 470 0 0 0.2 0.2 {}
T {VBP leg, replica of the reference leg} 0 580 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 660 0 0 {name=MPD[3:0] l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=p22 lab=VDD}
C {lab_pin.sym} -20 660 0 0 {name=p23 lab=VBP}
C {lab_pin.sym} 20 690 0 1 {name=p24 lab=VBP}
C {lab_pin.sym} 20 660 0 1 {name=p25 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 820 0 0 {name=MCP l=1u w=120u ng=12 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 790 0 1 {name=p26 lab=VBP}
C {lab_pin.sym} -20 820 0 0 {name=p27 lab=IREF}
C {lab_pin.sym} 20 850 0 1 {name=p28 lab=XP}
C {lab_pin.sym} 20 820 0 1 {name=p29 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 980 0 0 {name=MP[24:0] l=8u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 950 0 1 {name=p30 lab=XP}
C {lab_pin.sym} -20 980 0 0 {name=p31 lab=VBN}
C {lab_pin.sym} 20 1010 0 1 {name=p32 lab=SP}
C {lab_pin.sym} 20 980 0 1 {name=p33 lab=VSS}
C {sg13g2_pr/rppd.sym} 350 660 0 0 {name=RP1 w=2e-6 l=296.0e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 350 630 0 1 {name=p34 lab=SP}
C {lab_pin.sym} 350 690 0 1 {name=p35 lab=VSS}
C {sg13g2_pr/rppd.sym} 350 820 0 0 {name=RP2 w=2e-6 l=296.0e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 350 790 0 1 {name=p36 lab=SP}
C {lab_pin.sym} 350 850 0 1 {name=p37 lab=VSS}
T {MPD[3:0]: four diode units at 2.5 uA each. 2.5 uA alone would need 6.25 units.} 0 1040 0 0 0.2 0.2 {}
T {VBC} 0 1150 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 1230 0 0 {name=RBC w=1e-6 l=194.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1200 0 1 {name=p38 lab=IREF}
C {lab_pin.sym} 0 1260 0 1 {name=p39 lab=VBC}
T {VBC is the reference cascode gate, so it comes up with IREF before VDD} 0 1290 0 0 0.2 0.2 {}
T {and the branch unit drains sit at XR. The resistor carries no DC current} 0 1320 0 0 0.2 0.2 {}
T {and keeps branch kickback off the IREF pin.} 0 1350 0 0 0.2 0.2 {}
