* op-amp devices as xschem writes them, for the offset model's device list
.subckt opamp VDD VSS VBP INP INN OUT
XMT[1] TAIL VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1 m=1
XMT[0] TAIL VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1 m=1
XM1 D1 INN TAIL VDD sg13_hv_pmos w=480u l=5u ng=24 m=1
XM2 OUT1 INP TAIL VDD sg13_hv_pmos w=480u l=5u ng=24 m=1
XML1 D1 D1 VSS VSS sg13_hv_nmos w=16u l=80u ng=2 m=1
XML2 OUT1 D1 VSS VSS sg13_hv_nmos
+ w=16u l=80u ng=2 m=1
XMN2 OUT OUT1 VSS VSS sg13_hv_nmos w=3u l=4u ng=1 m=1
XRZ OUT1 CZ VSS rppd w=1e-6 l=155e-6 m=1 b=0
XCC[0] CZ OUT cap_cmim w=52e-6 l=52e-6 m=1
.ends
