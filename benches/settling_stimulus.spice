* logic stimulus, written by benches/code_stimulus.py --codes 1023,0,511,512,511 --start-us 26 --window-us 8 --reset-us 24
* D changes at each window start, UPDATE rises 0.2 us later
Vd0 d0_drive 0 PWL(0.0n 0 26000.0n 0 26001.0n {vddd} 34000.0n {vddd} 34001.0n 0 42000.0n 0 42001.0n {vddd} 50000.0n {vddd} 50001.0n 0 58000.0n 0 58001.0n {vddd})
Rd0 d0_drive D0 1k
Vd1 d1_drive 0 PWL(0.0n 0 26000.0n 0 26001.0n {vddd} 34000.0n {vddd} 34001.0n 0 42000.0n 0 42001.0n {vddd} 50000.0n {vddd} 50001.0n 0 58000.0n 0 58001.0n {vddd})
Rd1 d1_drive D1 1k
Vd2 d2_drive 0 PWL(0.0n 0 26000.0n 0 26001.0n {vddd} 34000.0n {vddd} 34001.0n 0 42000.0n 0 42001.0n {vddd} 50000.0n {vddd} 50001.0n 0 58000.0n 0 58001.0n {vddd})
Rd2 d2_drive D2 1k
Vd3 d3_drive 0 PWL(0.0n 0 26000.0n 0 26001.0n {vddd} 34000.0n {vddd} 34001.0n 0 42000.0n 0 42001.0n {vddd} 50000.0n {vddd} 50001.0n 0 58000.0n 0 58001.0n {vddd})
Rd3 d3_drive D3 1k
Vd4 d4_drive 0 PWL(0.0n 0 26000.0n 0 26001.0n {vddd} 34000.0n {vddd} 34001.0n 0 42000.0n 0 42001.0n {vddd} 50000.0n {vddd} 50001.0n 0 58000.0n 0 58001.0n {vddd})
Rd4 d4_drive D4 1k
Vd5 d5_drive 0 PWL(0.0n 0 26000.0n 0 26001.0n {vddd} 34000.0n {vddd} 34001.0n 0 42000.0n 0 42001.0n {vddd} 50000.0n {vddd} 50001.0n 0 58000.0n 0 58001.0n {vddd})
Rd5 d5_drive D5 1k
Vd6 d6_drive 0 PWL(0.0n 0 26000.0n 0 26001.0n {vddd} 34000.0n {vddd} 34001.0n 0 42000.0n 0 42001.0n {vddd} 50000.0n {vddd} 50001.0n 0 58000.0n 0 58001.0n {vddd})
Rd6 d6_drive D6 1k
Vd7 d7_drive 0 PWL(0.0n 0 26000.0n 0 26001.0n {vddd} 34000.0n {vddd} 34001.0n 0 42000.0n 0 42001.0n {vddd} 50000.0n {vddd} 50001.0n 0 58000.0n 0 58001.0n {vddd})
Rd7 d7_drive D7 1k
Vd8 d8_drive 0 PWL(0.0n 0 26000.0n 0 26001.0n {vddd} 34000.0n {vddd} 34001.0n 0 42000.0n 0 42001.0n {vddd} 50000.0n {vddd} 50001.0n 0 58000.0n 0 58001.0n {vddd})
Rd8 d8_drive D8 1k
Vd9 d9_drive 0 PWL(0.0n 0 26000.0n 0 26001.0n {vddd} 34000.0n {vddd} 34001.0n 0 50000.0n 0 50001.0n {vddd} 58000.0n {vddd} 58001.0n 0)
Rd9 d9_drive D9 1k
Vupdate update_drive 0 PULSE(0 {vddd} 26200.0n 1n 1n 0.5u 8000.0n)
Rupdate update_drive UPDATE 1k
Vreset reset_drive 0 PWL(0 0 24000.0n 0 24001.0n {vddd})
Rreset reset_drive RST_N 1k
