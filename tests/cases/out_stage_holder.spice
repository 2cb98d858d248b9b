* out_stage as xschem writes it, cut to the holder
.subckt out_stage VDD VSS VBP VBN XR GATE NODE DUMP IOUT
XMRC IOUT GATE NODE VSS sg13_hv_nmos w=240u l=1u ng=24 m=1
XMT TAIL VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1 m=1
XMA1 D1 LOW TAIL VDD sg13_hv_pmos w=8u l=8u ng=1 m=1
XMA2 O1 XR TAIL VDD sg13_hv_pmos w=8u l=8u ng=1 m=1
XML1 D1 D1 VSS VSS sg13_hv_nmos w=4u l=16u ng=1 m=1
XML2 O1 D1 VSS VSS sg13_hv_nmos w=4u l=16u ng=1 m=1
XRZ CZ O1 VSS rppd w=1e-6 l=600e-6 m=1 b=0
XCC CZ G2 cap_cmim w=21.2e-6 l=21.2e-6 m=1
XMP2 G2 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1 m=1
XMN2 G2 O1 VSS VSS sg13_hv_nmos w=4u l=16u ng=1 m=2
XMF VDD G2 DUMP VSS sg13_hv_nmos w=60u l=1u ng=6
+ m=1
XMB DUMP VBN BS VSS sg13_hv_nmos w=5u l=8u ng=1 m=32
XRD[0] DUMP LOW VSS rppd w=2.5e-6 l=77.02e-6 m=1 b=0
XMQ LOW VBN QS VSS sg13_hv_nmos w=5u l=8u ng=1 m=8
.ends

.subckt other A B
XMF VDD G2 DUMP VSS sg13_hv_nmos w=60u l=1u ng=6 m=1
.ends
