* emeladder IP top

.subckt emeladder VDD VDDD VSS IREF IOUT D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 UPDATE RST_N EN

* update register and decoder at VDDD
Xlogic D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 UPDATE RST_N T1 T2 T3 T4 T5 T6 T7 B0 B1 B2 B3 B4 B5 B6 VDDD VSS emeladder_logic

* analog core
Xcore VDD VDDD VSS IREF IOUT T1 T2 T3 T4 T5 T6 T7 B0 B1 B2 B3 B4 B5 B6 EN emeladder_core

* estimated wire loads of the switch lines, logic to steering cells
Cw_t1 T1 VSS 20f
Cw_t2 T2 VSS 20f
Cw_t3 T3 VSS 20f
Cw_t4 T4 VSS 20f
Cw_t5 T5 VSS 20f
Cw_t6 T6 VSS 20f
Cw_t7 T7 VSS 20f
Cw_b0 B0 VSS 20f
Cw_b1 B1 VSS 20f
Cw_b2 B2 VSS 20f
Cw_b3 B3 VSS 20f
Cw_b4 B4 VSS 20f
Cw_b5 B5 VSS 20f
Cw_b6 B6 VSS 20f
.ends emeladder
