* logic stimulus, written by benches/code_stimulus.py --codes 1023,0 --start-us 25 --window-us 3 --reset-us 24 --pin 0.8
* D changes at each window start, UPDATE rises 0.2 us later
Vd0 d0_drive 0 PWL(0.0n 0 25000.0n 0 25001.0n {vddd} 28000.0n {vddd} 28001.0n 0)
Rd0 d0_drive D0 1k
Vd1 d1_drive 0 PWL(0.0n 0 25000.0n 0 25001.0n {vddd} 28000.0n {vddd} 28001.0n 0)
Rd1 d1_drive D1 1k
Vd2 d2_drive 0 PWL(0.0n 0 25000.0n 0 25001.0n {vddd} 28000.0n {vddd} 28001.0n 0)
Rd2 d2_drive D2 1k
Vd3 d3_drive 0 PWL(0.0n 0 25000.0n 0 25001.0n {vddd} 28000.0n {vddd} 28001.0n 0)
Rd3 d3_drive D3 1k
Vd4 d4_drive 0 PWL(0.0n 0 25000.0n 0 25001.0n {vddd} 28000.0n {vddd} 28001.0n 0)
Rd4 d4_drive D4 1k
Vd5 d5_drive 0 PWL(0.0n 0 25000.0n 0 25001.0n {vddd} 28000.0n {vddd} 28001.0n 0)
Rd5 d5_drive D5 1k
Vd6 d6_drive 0 PWL(0.0n 0 25000.0n 0 25001.0n {vddd} 28000.0n {vddd} 28001.0n 0)
Rd6 d6_drive D6 1k
Vd7 d7_drive 0 PWL(0.0n 0 25000.0n 0 25001.0n {vddd} 28000.0n {vddd} 28001.0n 0)
Rd7 d7_drive D7 1k
Vd8 d8_drive 0 PWL(0.0n 0 25000.0n 0 25001.0n {vddd} 28000.0n {vddd} 28001.0n 0)
Rd8 d8_drive D8 1k
Vd9 d9_drive 0 PWL(0.0n 0 25000.0n 0 25001.0n {vddd} 28000.0n {vddd} 28001.0n 0)
Rd9 d9_drive D9 1k
Vupdate update_drive 0 PULSE(0 {vddd} 25200.0n 1n 1n 0.5u 3000.0n)
Rupdate update_drive UPDATE 1k
Vreset reset_drive 0 PWL(0 0 24000.0n 0 24001.0n {vddd})
Rreset reset_drive RST_N 1k
Vload load_drive 0 PWL(0.0n 0.80000 25200.0n 0.80000 25201.0n 0.90230 28200.0n 0.90230 28201.0n 0.80000)
