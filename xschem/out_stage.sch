v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Output stage} -600 -1080 0 0 0.5 0.5 {}
C {iopin.sym} -600 -960 0 0 {name=p1 lab=VDD}
C {iopin.sym} -600 -930 0 0 {name=p2 lab=VSS}
C {ipin.sym} -600 -900 0 0 {name=p3 lab=VBP}
C {ipin.sym} -600 -870 0 0 {name=p4 lab=VBN}
C {ipin.sym} -600 -840 0 0 {name=p5 lab=XR}
C {ipin.sym} -600 -810 0 0 {name=p6 lab=GATE}
C {iopin.sym} -600 -780 0 0 {name=p7 lab=NODE}
C {iopin.sym} -600 -750 0 0 {name=p8 lab=DUMP}
C {iopin.sym} -600 -720 0 0 {name=p9 lab=IOUT}
C {ipin.sym} -600 -690 0 0 {name=p90 lab=VCS}
C {ipin.sym} -600 -660 0 0 {name=p95 lab=OFF_G}
C {ipin.sym} -600 -630 0 0 {name=p96 lab=OFF_H}
C {ipin.sym} -600 -600 0 0 {name=p97 lab=OK_R}

T {regulated cascode, keep-alive sink} -260 -1040 0 0 0.3 0.3 {}
N -180 -940 -180 -910 {lab=IOUT}
C {lab_pin.sym} -180 -940 0 1 {name=p10 lab=IOUT}
C {sg13g2_pr/sg13_hv_nmos.sym} -200 -880 0 0 {name=MRS l=0.45u w=24u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -220 -880 0 0 {name=p91 lab=VCS}
C {lab_pin.sym} -180 -880 0 1 {name=p92 lab=VSS}
N -180 -850 -180 -830 {lab=RCD}
C {lab_pin.sym} -180 -840 0 0 {name=p93 lab=RCD}
C {sg13g2_pr/sg13_hv_nmos.sym} -200 -800 0 0 {name=MRC l=1u w=240u ng=24 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -380 -800 0 0 {name=p11 lab=GATE}
N -380 -800 -300 -800 {lab=GATE}
N -300 -800 -220 -800 {lab=GATE}
N -300 -800 -300 -770 {lab=GATE}
C {sg13g2_pr/sg13_hv_nmos.sym} -320 -740 0 0 {name=MGD l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -340 -740 0 0 {name=p98 lab=OFF_G}
C {lab_pin.sym} -300 -740 0 1 {name=p99 lab=VSS}
C {lab_pin.sym} -300 -710 0 1 {name=p100 lab=VSS}
T {MGD holds GATE at VSS in OFF, so MRC isolates IOUT} -600 -540 0 0 0.2 0.2 {}
C {lab_pin.sym} -180 -800 0 1 {name=p12 lab=VSS}
N -180 -770 -180 -740 {lab=NODE}
N -180 -740 -180 -710 {lab=NODE}
C {lab_pin.sym} -180 -740 0 0 {name=p13 lab=NODE}
C {sg13g2_pr/sg13_hv_nmos.sym} -200 -680 0 0 {name=MKA l=8u w=5u ng=1 m=20 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -220 -680 0 0 {name=p14 lab=VBN}
C {lab_pin.sym} -180 -680 0 1 {name=p15 lab=VSS}
N -180 -650 -180 -630 {lab=KAS}
C {lab_pin.sym} -180 -630 0 0 {name=p62 lab=KAS}
C {sg13g2_pr/rppd.sym} -180 -600 0 0 {name=RKA w=2e-6 l=184.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -180 -570 0 1 {name=p16 lab=VSS}
T {MRC keeps 0.2 V to 0.3 V at the pin's low end} -120 -800 0 0 0.2 0.2 {}
T {MRS holds RCD near 1.3 V with the pin high, so MRC sees no gate-induced drain leakage} -120 -905 0 0 0.2 0.2 {}
T {MRS drops 5 mV at 20.8 uA with the pin at 0.8 V} -120 -880 0 0 0.2 0.2 {}
T {20 units, 8 uA} -120 -705 0 0 0.2 0.2 {}
T {15 kOhm x 32 / 20} -140 -610 0 0 0.2 0.2 {}

T {keep-alive return, matched to the sink} 180 -980 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 300 -880 0 0 {name=RPD w=2e-6 l=240e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -910 0 1 {name=p17 lab=VDD}
N 300 -850 300 -830 {lab=SPD}
C {lab_pin.sym} 300 -830 0 0 {name=p63 lab=SPD}
C {sg13g2_pr/sg13_hv_pmos.sym} 280 -800 0 0 {name=MPD l=8u w=8u ng=1 m=8 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 300 -800 0 1 {name=p18 lab=VDD}
N 300 -770 300 -750 {lab=CPD}
C {lab_pin.sym} 300 -750 0 0 {name=p64 lab=CPD}
C {sg13g2_pr/sg13_hv_pmos.sym} 280 -720 0 0 {name=MCD l=2u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 260 -720 0 0 {name=p19 lab=VCP}
C {lab_pin.sym} 300 -720 0 1 {name=p20 lab=VDD}
N 300 -690 300 -670 {lab=PD}
N 300 -670 300 -650 {lab=PD}
N 260 -800 200 -800 {lab=PD}
N 200 -800 200 -670 {lab=PD}
N 200 -670 300 -670 {lab=PD}
C {lab_pin.sym} 200 -670 0 0 {name=p65 lab=PD}
N 300 -670 500 -670 {lab=PD}
N 500 -670 640 -670 {lab=PD}
N 640 -670 640 -800 {lab=PD}
N 640 -800 660 -800 {lab=PD}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 -760 0 1 {name=MPU l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 -760 0 1 {name=p101 lab=OK_R}
C {lab_pin.sym} 500 -790 0 0 {name=p102 lab=VDD}
C {lab_pin.sym} 500 -760 0 0 {name=p103 lab=VDD}
N 500 -730 500 -670 {lab=PD}
C {sg13g2_pr/sg13_hv_nmos.sym} 280 -620 0 0 {name=MKC l=1u w=120u ng=12 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 260 -620 0 0 {name=p21 lab=GATE}
C {lab_pin.sym} 300 -620 0 1 {name=p22 lab=VSS}
N 300 -590 300 -570 {lab=KRD}
C {lab_pin.sym} 300 -570 0 0 {name=p66 lab=KRD}
C {sg13g2_pr/sg13_hv_nmos.sym} 280 -540 0 0 {name=MKR l=8u w=5u ng=1 m=20 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 260 -540 0 0 {name=p23 lab=VBN}
C {lab_pin.sym} 300 -540 0 1 {name=p24 lab=VSS}
N 300 -510 300 -490 {lab=KRS}
C {lab_pin.sym} 300 -490 0 0 {name=p67 lab=KRS}
C {sg13g2_pr/rppd.sym} 300 -460 0 0 {name=RKR w=2e-6 l=184.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -430 0 1 {name=p25 lab=VSS}
C {sg13g2_pr/rppd.sym} 700 -880 0 0 {name=RPO w=2e-6 l=240e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 -910 0 1 {name=p26 lab=VDD}
N 700 -850 700 -830 {lab=SPO}
C {lab_pin.sym} 700 -830 0 0 {name=p68 lab=SPO}
C {sg13g2_pr/sg13_hv_pmos.sym} 680 -800 0 0 {name=MPO l=8u w=8u ng=1 m=8 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 700 -800 0 1 {name=p27 lab=VDD}
N 700 -770 700 -760 {lab=CPO}
N 700 -760 700 -750 {lab=CPO}
C {lab_pin.sym} 700 -750 0 0 {name=p69 lab=CPO}
N 700 -760 840 -760 {lab=CPO}
N 840 -760 840 -720 {lab=CPO}
C {sg13g2_pr/sg13_hv_nmos.sym} 820 -690 0 0 {name=MOD l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 800 -690 0 0 {name=p113 lab=OFF_G}
C {lab_pin.sym} 840 -690 0 1 {name=p114 lab=VSS}
C {lab_pin.sym} 840 -660 0 1 {name=p115 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 680 -720 0 0 {name=MCO l=2u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 660 -720 0 0 {name=p28 lab=VCP}
C {lab_pin.sym} 700 -720 0 1 {name=p29 lab=VDD}
N 700 -690 700 -660 {lab=IOUT}
C {lab_pin.sym} 700 -660 0 1 {name=p30 lab=IOUT}
T {0.25 V degeneration} 330 -895 0 0 0.2 0.2 {}
T {8 units of 1 uA} 340 -825 0 0 0.2 0.2 {}
T {diode cascode} 340 -745 0 0 0.2 0.2 {}
T {half of MRC, holds KRD near NODE} 340 -640 0 0 0.2 0.2 {}
T {as the keep-alive sink} 340 -560 0 0 0.2 0.2 {}
T {output cascode} 740 -745 0 0 0.2 0.2 {}
T {MPU and MCU hold PD and VCP at VDD in OFF, so the return sources nothing} 180 -400 0 0 0.2 0.2 {}
T {OK_R comes back last, once DUMP has its level} 180 -375 0 0 0.2 0.2 {}
T {MOD holds CPO at VSS while GATE is held. A floating CPO rose to VDD in OFF, and its charge} 180 -340 0 0 0.2 0.2 {}
T {went into IOUT at the release (150 nA over 1 us at slow, against 50 nA).} 180 -315 0 0 0.2 0.2 {}

T {return cascode bias} 1000 -1080 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 1100 -960 0 0 {name=RB1 w=0.5e-6 l=650e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1100 -990 0 1 {name=p31 lab=VDD}
N 1100 -930 1100 -910 {lab=SPB}
C {lab_pin.sym} 1100 -920 0 1 {name=p94 lab=SPB}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 -880 0 0 {name=MPB l=2u w=3.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 -880 0 1 {name=p32 lab=VDD}
N 1060 -880 1040 -880 {lab=VCP}
N 1040 -880 1040 -830 {lab=VCP}
N 1040 -830 1100 -830 {lab=VCP}
N 1100 -850 1100 -830 {lab=VCP}
N 1100 -830 1100 -810 {lab=VCP}
N 980 -830 1040 -830 {lab=VCP}
C {lab_pin.sym} 980 -830 0 0 {name=p33 lab=VCP}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 -900 0 0 {name=MCU l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 940 -900 0 0 {name=p104 lab=OK_R}
C {lab_pin.sym} 980 -930 0 1 {name=p105 lab=VDD}
C {lab_pin.sym} 980 -900 0 1 {name=p106 lab=VDD}
N 980 -870 980 -830 {lab=VCP}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 -780 0 0 {name=MBS l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -780 0 0 {name=p107 lab=OK_R}
C {lab_pin.sym} 1100 -780 0 1 {name=p108 lab=VSS}
N 1100 -750 1100 -740 {lab=BBD}
N 1100 -740 1100 -730 {lab=BBD}
C {lab_pin.sym} 1100 -740 0 0 {name=p109 lab=BBD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 -700 0 0 {name=MBB l=8u w=5u ng=1 m=4 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -700 0 0 {name=p34 lab=VBN}
C {lab_pin.sym} 1100 -700 0 1 {name=p35 lab=VSS}
N 1100 -670 1100 -650 {lab=BBS}
C {lab_pin.sym} 1100 -650 0 0 {name=p70 lab=BBS}
C {sg13g2_pr/rppd.sym} 1100 -620 0 0 {name=RBB w=1e-6 l=461.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1100 -590 0 1 {name=p36 lab=VSS}
T {MCO at its own current density and body bias, so} 1140 -900 0 0 0.2 0.2 {}
T {CPO sits one RB1 drop (0.5 V) below VDD at every corner} 1140 -875 0 0 0.2 0.2 {}
T {330 kOhm, narrow: its match does not matter} 1140 -970 0 0 0.2 0.2 {}
T {MBS opens this leg in OFF: MBB is gated by VBN, which stays alive,} 1140 -800 0 0 0.2 0.2 {}
T {and would draw 1.6 uA through MCU out of VDD} 1140 -780 0 0 0.2 0.2 {}
T {four units, 1.6 uA} 1140 -725 0 0 0.2 0.2 {}
T {15 kOhm x 32 / 4} 1120 -630 0 0 0.2 0.2 {}

T {DUMP holder} 1520 -980 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 -880 0 0 {name=MT l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 -910 0 1 {name=p37 lab=VDD}
C {lab_pin.sym} 1660 -880 0 0 {name=p38 lab=VBP}
C {lab_pin.sym} 1700 -880 0 1 {name=p39 lab=VDD}
N 1700 -850 1700 -830 {lab=TAIL}
N 1600 -830 1700 -830 {lab=TAIL}
N 1700 -830 1800 -830 {lab=TAIL}
N 1600 -830 1600 -810 {lab=TAIL}
N 1800 -830 1800 -810 {lab=TAIL}
C {lab_pin.sym} 1600 -830 0 0 {name=p71 lab=TAIL}
C {sg13g2_pr/sg13_hv_pmos.sym} 1580 -780 0 0 {name=MA1 l=8u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1560 -780 0 0 {name=p40 lab=LOW}
C {lab_pin.sym} 1600 -780 0 1 {name=p41 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1820 -780 0 1 {name=MA2 l=8u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 -780 0 1 {name=p42 lab=XR}
C {lab_pin.sym} 1800 -780 0 0 {name=p43 lab=VDD}
N 1600 -750 1600 -700 {lab=D1}
N 1600 -700 1600 -670 {lab=D1}
N 1600 -700 1700 -700 {lab=D1}
N 1700 -700 1700 -640 {lab=D1}
C {lab_pin.sym} 1700 -700 0 1 {name=p72 lab=D1}
N 1640 -640 1700 -640 {lab=D1}
N 1700 -640 1760 -640 {lab=D1}
C {sg13g2_pr/sg13_hv_nmos.sym} 1620 -640 0 1 {name=ML1 l=16u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1600 -640 0 0 {name=p44 lab=VSS}
C {lab_pin.sym} 1600 -610 0 0 {name=p45 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1780 -640 0 0 {name=ML2 l=16u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1800 -640 0 1 {name=p46 lab=VSS}
C {lab_pin.sym} 1800 -610 0 1 {name=p47 lab=VSS}
N 1800 -750 1800 -700 {lab=O1}
N 1800 -700 1800 -670 {lab=O1}
N 1800 -700 2060 -700 {lab=O1}
N 2060 -700 2060 -640 {lab=O1}
N 2060 -640 2160 -640 {lab=O1}
C {lab_pin.sym} 2060 -700 0 1 {name=p73 lab=O1}
C {sg13g2_pr/rppd.sym} 2060 -730 0 0 {name=RZ w=1e-6 l=600e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
N 2060 -760 2060 -780 {lab=CZ}
C {lab_pin.sym} 2060 -780 0 1 {name=p74 lab=CZ}
C {sg13g2_pr/cap_cmim.sym} 2060 -810 2 0 {name=CC model=cap_cmim w=21.2e-6 l=21.2e-6 m=1 spiceprefix=X}
N 2060 -840 2200 -840 {lab=G2}
C {sg13g2_pr/sg13_hv_pmos.sym} 2180 -880 0 0 {name=MP2 l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2200 -910 0 1 {name=p48 lab=VDD}
C {lab_pin.sym} 2160 -880 0 0 {name=p49 lab=VBP}
C {lab_pin.sym} 2200 -880 0 1 {name=p50 lab=VDD}
N 2200 -850 2200 -840 {lab=G2}
N 2200 -840 2200 -740 {lab=G2}
N 2200 -740 2200 -670 {lab=G2}
C {sg13g2_pr/sg13_hv_nmos.sym} 2180 -640 0 0 {name=MN2 l=8u w=2u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2200 -640 0 1 {name=p51 lab=VSS}
C {lab_pin.sym} 2200 -610 0 1 {name=p52 lab=VSS}
N 2200 -740 2320 -740 {lab=G2}
N 2320 -740 2360 -740 {lab=G2}
N 2320 -740 2320 -710 {lab=G2}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 -680 0 0 {name=MHD l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2280 -680 0 0 {name=p110 lab=OFF_H}
C {lab_pin.sym} 2320 -680 0 1 {name=p111 lab=VSS}
C {lab_pin.sym} 2320 -650 0 1 {name=p112 lab=VSS}
C {lab_pin.sym} 2200 -740 0 1 {name=p75 lab=G2}
C {sg13g2_pr/sg13_hv_nmos.sym} 2380 -740 0 0 {name=MF l=1u w=60u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2400 -770 0 1 {name=p53 lab=VDD}
C {lab_pin.sym} 2400 -740 0 1 {name=p54 lab=VSS}
C {lab_pin.sym} 2400 -710 0 1 {name=p55 lab=DUMP}
N 2400 -710 3300 -710 {lab=DUMP}
N 3300 -710 3300 -670 {lab=DUMP}
C {sg13g2_pr/sg13_hv_nmos.sym} 3280 -640 0 0 {name=MB l=8u w=5u ng=1 m=32 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3260 -640 0 0 {name=p77 lab=VBN}
C {lab_pin.sym} 3300 -640 0 1 {name=p78 lab=VSS}
N 3300 -610 3300 -590 {lab=BS}
C {lab_pin.sym} 3300 -590 0 0 {name=p79 lab=BS}
C {sg13g2_pr/rppd.sym} 3300 -560 0 0 {name=RB w=2e-6 l=115.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3300 -530 0 1 {name=p80 lab=VSS}
C {sg13g2_pr/rppd.sym} 2400 -600 0 0 {name=RD[3:0] w=2.5e-6 l=77.02e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 -630 0 1 {name=p56 lab=DUMP,RC[2:0]}
C {lab_pin.sym} 2400 -570 0 1 {name=p57 lab=RC[2:0],LOW}
C {sg13g2_pr/sg13_hv_nmos.sym} 2380 -480 0 0 {name=MQ l=8u w=5u ng=1 m=8 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2400 -510 0 1 {name=p58 lab=LOW}
C {lab_pin.sym} 2360 -480 0 0 {name=p59 lab=VBN}
C {lab_pin.sym} 2400 -480 0 1 {name=p60 lab=VSS}
N 2400 -450 2400 -430 {lab=QS}
C {lab_pin.sym} 2400 -430 0 0 {name=p76 lab=QS}
C {sg13g2_pr/rppd.sym} 2400 -400 0 0 {name=RQ w=1e-6 l=230.75e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 -370 0 1 {name=p61 lab=VSS}
T {one VBP unit, 2.5 uA} 1720 -920 0 0 0.2 0.2 {}
T {pair 8u/8u, loads 4u/16u: 1.3 mV offset, one sigma} 1560 -580 0 0 0.2 0.2 {}
T {156 kOhm, zero near crossover} 1880 -740 0 0 0.2 0.2 {}
T {0.67 pF, crossover twice as high as with 1.35 pF,} 1880 -875 0 0 0.2 0.2 {}
T {still below the DUMP pole with 10 pF because of the bleed} 1880 -855 0 0 0.2 0.2 {}
T {one VBP unit} 2220 -905 0 0 0.2 0.2 {}
T {two load shapes at a quarter of the area: O1 balances the mirror,} 2080 -580 0 0 0.2 0.2 {}
T {and its gate leaves no second pole near the crossover} 2080 -560 0 0 0.2 0.2 {}
T {follower, 16 uA to 28.8 uA, wide to stay near weak inversion} 2440 -760 0 0 0.2 0.2 {}
T {DUMP bleed, 32 branch units, 12.8 uA} 3340 -665 0 0 0.2 0.2 {}
T {A ladder step moves the follower's current by 12.7 uA. The bleed keeps} 3340 -625 0 0 0.2 0.2 {}
T {that change within a factor of two, so DUMP jumps 40 mV instead of 77 mV} 3340 -605 0 0 0.2 0.2 {}
T {and its pole stays above the faster crossover.} 3340 -585 0 0 0.2 0.2 {}
T {15 kOhm x 32 / 32} 3340 -545 0 0 0.2 0.2 {}
T {four ladder units at 3.2 uA drop 12.8 uA x R} 2520 -610 0 0 0.2 0.2 {}
T {eight branch units, drains held at XR.} 2460 -505 0 0 0.2 0.2 {}
T {3.2 uA rather than 1.6 uA adds to the follower's} 2460 -485 0 0 0.2 0.2 {}
T {gm at code 127.} 2460 -465 0 0 0.2 0.2 {}
T {MHD holds G2 at VSS in OFF, so MF sources nothing into DUMP} 1520 -270 0 0 0.2 0.2 {}
T {15 kOhm x 32 / 8} 2440 -410 0 0 0.2 0.2 {}
T {The loop holds LOW at XR, so DUMP sits one ladder drop (12.8 uA x R) above the branch unit drains} 1520 -320 0 0 0.2 0.2 {}
T {whatever the ladder dumps (0.1 uA to 12.8 uA). XR reaches gates only, because it is the reference leg's own unit drain.} 1520 -295 0 0 0.2 0.2 {}
