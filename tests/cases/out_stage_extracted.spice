* out_stage as an extraction writes it, the follower in two devices
.subckt out_stage VDD VSS VBP VBN XR GATE NODE DUMP IOUT
X0 IOUT GATE NODE VSS sg13_hv_nmos w=240u l=1u
X1 VDD a_12_40# DUMP VSS sg13_hv_nmos w=30u l=1u
X2 a_12_40# O1 VSS VSS sg13_hv_nmos w=8u l=16u
X3 VDD a_12_40# DUMP VSS sg13_hv_nmos w=30u l=1u
X4 DUMP VBN BS VSS sg13_hv_nmos w=160u l=8u
C0 a_12_40# VSS 12.5f
.ends out_stage
