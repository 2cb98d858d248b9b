* emeladder core switch lines, each from a VDDD-level source through 1 kOhm
Vt1 t1_drive 0 0
Rt1 t1_drive T1 1k
Vt2 t2_drive 0 0
Rt2 t2_drive T2 1k
Vt3 t3_drive 0 0
Rt3 t3_drive T3 1k
Vt4 t4_drive 0 0
Rt4 t4_drive T4 1k
Vt5 t5_drive 0 0
Rt5 t5_drive T5 1k
Vt6 t6_drive 0 0
Rt6 t6_drive T6 1k
Vt7 t7_drive 0 0
Rt7 t7_drive T7 1k
Vb0 b0_drive 0 0
Rb0 b0_drive B0 1k
Vb1 b1_drive 0 0
Rb1 b1_drive B1 1k
Vb2 b2_drive 0 0
Rb2 b2_drive B2 1k
Vb3 b3_drive 0 0
Rb3 b3_drive B3 1k
Vb4 b4_drive 0 0
Rb4 b4_drive B4 1k
Vb5 b5_drive 0 0
Rb5 b5_drive B5 1k
Vb6 b6_drive 0 0
Rb6 b6_drive B6 1k
