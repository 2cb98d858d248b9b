v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Written by python3 -m xschem.generate (make schematics) from xschem/generate/opamp.py. Edit that file, not this sheet.} -400 -260 0 0 0.2 0.2 {}
T {Two-stage Miller op-amp} -400 -220 0 0 0.5 0.5 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 40 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 80 0 0 {name=p3 lab=VBP}
C {ipin.sym} -400 120 0 0 {name=p4 lab=INP}
C {ipin.sym} -400 160 0 0 {name=p5 lab=INN}
C {opin.sym} -400 200 0 0 {name=p6 lab=OUT}
T {tail and input pair} 0 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MT[3:0] l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=p7 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=p8 lab=VBP}
C {lab_pin.sym} 20 30 0 1 {name=p9 lab=TAIL}
C {lab_pin.sym} 20 0 0 1 {name=p10 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 350 0 0 0 {name=M1 l=5u w=480u ng=24 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 370 -30 0 1 {name=p11 lab=TAIL}
C {lab_pin.sym} 330 0 0 0 {name=p12 lab=INN}
C {lab_pin.sym} 370 30 0 1 {name=p13 lab=D1}
C {lab_pin.sym} 370 0 0 1 {name=p14 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 0 0 0 {name=M2 l=5u w=480u ng=24 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -30 0 1 {name=p15 lab=TAIL}
C {lab_pin.sym} 680 0 0 0 {name=p16 lab=INP}
C {lab_pin.sym} 720 30 0 1 {name=p17 lab=OUT1}
C {lab_pin.sym} 720 0 0 1 {name=p18 lab=VDD}
T {MT[3:0]: four VBP units, 10 uA} 0 60 0 0 0.2 0.2 {}
T {M1: 2400 um2 for 0.13 mV pair offset} 350 90 0 0 0.2 0.2 {}
T {M2: well at VDD lifts TAIL for load headroom} 700 120 0 0 0.2 0.2 {}
T {load} 0 230 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 310 0 0 {name=ML1 l=80u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 280 0 1 {name=p19 lab=D1}
C {lab_pin.sym} -20 310 0 0 {name=p20 lab=D1}
C {lab_pin.sym} 20 340 0 1 {name=p21 lab=VSS}
C {lab_pin.sym} 20 310 0 1 {name=p22 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 350 310 0 0 {name=ML2 l=80u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 370 280 0 1 {name=p23 lab=OUT1}
C {lab_pin.sym} 330 310 0 0 {name=p24 lab=D1}
C {lab_pin.sym} 370 340 0 1 {name=p25 lab=VSS}
C {lab_pin.sym} 370 310 0 1 {name=p26 lab=VSS}
T {ML1: gm 0.15 of the pair, 1280 um2} 0 370 0 0 0.2 0.2 {}
T {second stage and compensation} 0 480 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 560 0 0 {name=MN2 l=4u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 530 0 1 {name=p27 lab=OUT}
C {lab_pin.sym} -20 560 0 0 {name=p28 lab=OUT1}
C {lab_pin.sym} 20 590 0 1 {name=p29 lab=VSS}
C {lab_pin.sym} 20 560 0 1 {name=p30 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 350 560 0 0 {name=MP2[7:0] l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 370 530 0 1 {name=p31 lab=VDD}
C {lab_pin.sym} 330 560 0 0 {name=p32 lab=VBP}
C {lab_pin.sym} 370 590 0 1 {name=p33 lab=OUT}
C {lab_pin.sym} 370 560 0 1 {name=p34 lab=VDD}
C {sg13g2_pr/rppd.sym} 700 560 0 0 {name=RZ w=1e-6 l=130e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 530 0 1 {name=p35 lab=OUT1}
C {lab_pin.sym} 700 590 0 1 {name=p36 lab=CZ}
C {sg13g2_pr/cap_cmim.sym} 1050 560 0 0 {name=CC[1:0] model=cap_cmim w=52e-6 l=52e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1050 530 0 1 {name=p37 lab=CZ}
C {lab_pin.sym} 1050 590 0 1 {name=p38 lab=OUT}
T {MN2: Vgs at 20 uA equals the load's at 5 uA} 0 620 0 0 0.2 0.2 {}
T {MP2[7:0]: eight VBP units, 20 uA} 350 650 0 0 0.2 0.2 {}
T {RZ: nulling resistor, zero near the second pole} 700 680 0 0 0.2 0.2 {}
T {CC[1:0]: Miller capacitor} 1050 710 0 0 0.2 0.2 {}
