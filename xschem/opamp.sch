v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Two-stage Miller op-amp} 100 -560 0 0 0.5 0.5 {}
T {M1, M2: 2400 um2 each for 0.13 mV of pair offset} 100 -20 0 0 0.2 0.2 {}
T {well at VDD lifts TAIL for the load's headroom} 100 10 0 0 0.2 0.2 {}
T {ML1, ML2: 1280 um2, gm 0.15 of the pair's} 100 40 0 0 0.2 0.2 {}
T {MT four VBP units, 10 uA; MP2 eight, 20 uA} 100 70 0 0 0.2 0.2 {}
T {MN2: Vgs at 20 uA equals the load's at 5 uA, so OUT1 matches D1} 100 100 0 0 0.2 0.2 {}
T {RZ 40 kOhm puts the zero past the second pole, for 63 deg at fast; CC 2 x 4.05 pF} 640 10 0 0 0.2 0.2 {}
C {iopin.sym} 100 -500 0 0 {name=p1 lab=VDD}
C {iopin.sym} 100 -470 0 0 {name=p2 lab=VSS}
C {ipin.sym} 240 -400 0 0 {name=p3 lab=VBP}
C {ipin.sym} 500 -280 2 0 {name=p4 lab=INP}
C {ipin.sym} 140 -280 0 0 {name=p5 lab=INN}
C {opin.sym} 780 -280 0 0 {name=p6 lab=OUT}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -400 0 0 {name=MT[3:0] l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -430 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 320 -400 0 1 {name=l2 lab=VDD}
N 240 -400 280 -400 {lab=VBP}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -280 0 0 {name=M1 l=5u w=480u ng=24 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 440 -280 0 1 {name=M2 l=5u w=480u ng=24 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -280 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 420 -280 0 0 {name=l4 lab=VDD}
N 140 -280 180 -280 {lab=INN}
N 460 -280 500 -280 {lab=INP}
N 320 -370 320 -330 {lab=TAIL}
N 220 -330 320 -330 {lab=TAIL}
N 320 -330 420 -330 {lab=TAIL}
N 220 -330 220 -310 {lab=TAIL}
N 420 -330 420 -310 {lab=TAIL}
C {lab_pin.sym} 320 -350 0 1 {name=l5 lab=TAIL}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -160 0 0 {name=ML1 l=80u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -160 0 0 {name=ML2 l=80u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -130 0 1 {name=l6 lab=VSS}
C {lab_pin.sym} 220 -160 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 420 -130 0 1 {name=l8 lab=VSS}
C {lab_pin.sym} 420 -160 0 1 {name=l9 lab=VSS}
N 220 -250 220 -220 {lab=D1}
N 220 -220 220 -190 {lab=D1}
N 180 -160 160 -160 {lab=D1}
N 160 -160 160 -220 {lab=D1}
N 160 -220 220 -220 {lab=D1}
N 220 -220 300 -220 {lab=D1}
N 300 -220 300 -160 {lab=D1}
N 300 -160 380 -160 {lab=D1}
C {lab_pin.sym} 160 -190 0 0 {name=l10 lab=D1}
N 420 -250 420 -220 {lab=OUT1}
N 420 -220 420 -190 {lab=OUT1}
N 420 -220 560 -220 {lab=OUT1}
N 560 -220 560 -160 {lab=OUT1}
N 560 -160 580 -160 {lab=OUT1}
C {lab_pin.sym} 500 -220 0 1 {name=l11 lab=OUT1}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -400 0 0 {name=MP2[7:0] l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -160 0 0 {name=MN2 l=4u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -430 0 1 {name=l12 lab=VDD}
C {lab_pin.sym} 620 -400 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} 580 -400 0 0 {name=l14 lab=VBP}
C {lab_pin.sym} 620 -130 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 620 -160 0 1 {name=l16 lab=VSS}
N 620 -370 620 -280 {lab=OUT}
N 620 -280 620 -190 {lab=OUT}
N 620 -280 700 -280 {lab=OUT}
N 700 -280 780 -280 {lab=OUT}
C {sg13g2_pr/rppd.sym} 700 -160 0 0 {name=RZ w=1e-6 l=155e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 700 -60 0 0 {name=CC[1:0] model=cap_cmim w=52e-6 l=52e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 700 -190 0 0 {name=l17 lab=OUT1}
C {lab_pin.sym} 700 -110 0 1 {name=l18 lab=CZ}
C {lab_pin.sym} 700 -30 0 0 {name=l19 lab=OUT}
N 700 -130 700 -110 {lab=CZ}
N 700 -110 700 -90 {lab=CZ}
