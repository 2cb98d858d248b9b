* emeladder core switch lines, each from a VDDD-level source through 1 kOhm
.param t1=0 t2=0 t3=0 t4=0 t5=0 t6=0 t7=0 b0=0 b1=0 b2=0 b3=0 b4=0 b5=0 b6=0
Vt1 t1_drive 0 {t1*vddd}
Rt1 t1_drive T1 1k
Vt2 t2_drive 0 {t2*vddd}
Rt2 t2_drive T2 1k
Vt3 t3_drive 0 {t3*vddd}
Rt3 t3_drive T3 1k
Vt4 t4_drive 0 {t4*vddd}
Rt4 t4_drive T4 1k
Vt5 t5_drive 0 {t5*vddd}
Rt5 t5_drive T5 1k
Vt6 t6_drive 0 {t6*vddd}
Rt6 t6_drive T6 1k
Vt7 t7_drive 0 {t7*vddd}
Rt7 t7_drive T7 1k
Vb0 b0_drive 0 {b0*vddd}
Rb0 b0_drive B0 1k
Vb1 b1_drive 0 {b1*vddd}
Rb1 b1_drive B1 1k
Vb2 b2_drive 0 {b2*vddd}
Rb2 b2_drive B2 1k
Vb3 b3_drive 0 {b3*vddd}
Rb3 b3_drive B3 1k
Vb4 b4_drive 0 {b4*vddd}
Rb4 b4_drive B4 1k
Vb5 b5_drive 0 {b5*vddd}
Rb5 b5_drive B5 1k
Vb6 b6_drive 0 {b6*vddd}
Rb6 b6_drive B6 1k
