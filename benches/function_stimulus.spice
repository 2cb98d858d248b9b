* logic stimulus, written by benches/code_stimulus.py --codes 0,1023,512,511,1,2,4,8,16,32,64,0 --start-us 25 --window-us 4 --reset-us 24 --pin 0.8
* D changes at each window start, UPDATE rises 0.2 us later
Vd0 d0_drive 0 PWL(0.0n 0 29000.0n 0 29001.0n {vddd} 33000.0n {vddd} 33001.0n 0 37000.0n 0 37001.0n {vddd} 45000.0n {vddd} 45001.0n 0)
Rd0 d0_drive D0 1k
Vd1 d1_drive 0 PWL(0.0n 0 29000.0n 0 29001.0n {vddd} 33000.0n {vddd} 33001.0n 0 37000.0n 0 37001.0n {vddd} 41000.0n {vddd} 41001.0n 0 45000.0n 0 45001.0n {vddd} 49000.0n {vddd} 49001.0n 0)
Rd1 d1_drive D1 1k
Vd2 d2_drive 0 PWL(0.0n 0 29000.0n 0 29001.0n {vddd} 33000.0n {vddd} 33001.0n 0 37000.0n 0 37001.0n {vddd} 41000.0n {vddd} 41001.0n 0 49000.0n 0 49001.0n {vddd} 53000.0n {vddd} 53001.0n 0)
Rd2 d2_drive D2 1k
Vd3 d3_drive 0 PWL(0.0n 0 29000.0n 0 29001.0n {vddd} 33000.0n {vddd} 33001.0n 0 37000.0n 0 37001.0n {vddd} 41000.0n {vddd} 41001.0n 0 53000.0n 0 53001.0n {vddd} 57000.0n {vddd} 57001.0n 0)
Rd3 d3_drive D3 1k
Vd4 d4_drive 0 PWL(0.0n 0 29000.0n 0 29001.0n {vddd} 33000.0n {vddd} 33001.0n 0 37000.0n 0 37001.0n {vddd} 41000.0n {vddd} 41001.0n 0 57000.0n 0 57001.0n {vddd} 61000.0n {vddd} 61001.0n 0)
Rd4 d4_drive D4 1k
Vd5 d5_drive 0 PWL(0.0n 0 29000.0n 0 29001.0n {vddd} 33000.0n {vddd} 33001.0n 0 37000.0n 0 37001.0n {vddd} 41000.0n {vddd} 41001.0n 0 61000.0n 0 61001.0n {vddd} 65000.0n {vddd} 65001.0n 0)
Rd5 d5_drive D5 1k
Vd6 d6_drive 0 PWL(0.0n 0 29000.0n 0 29001.0n {vddd} 33000.0n {vddd} 33001.0n 0 37000.0n 0 37001.0n {vddd} 41000.0n {vddd} 41001.0n 0 65000.0n 0 65001.0n {vddd} 69000.0n {vddd} 69001.0n 0)
Rd6 d6_drive D6 1k
Vd7 d7_drive 0 PWL(0.0n 0 29000.0n 0 29001.0n {vddd} 33000.0n {vddd} 33001.0n 0 37000.0n 0 37001.0n {vddd} 41000.0n {vddd} 41001.0n 0)
Rd7 d7_drive D7 1k
Vd8 d8_drive 0 PWL(0.0n 0 29000.0n 0 29001.0n {vddd} 33000.0n {vddd} 33001.0n 0 37000.0n 0 37001.0n {vddd} 41000.0n {vddd} 41001.0n 0)
Rd8 d8_drive D8 1k
Vd9 d9_drive 0 PWL(0.0n 0 29000.0n 0 29001.0n {vddd} 37000.0n {vddd} 37001.0n 0)
Rd9 d9_drive D9 1k
Vupdate update_drive 0 PULSE(0 {vddd} 25200.0n 1n 1n 0.5u 4000.0n)
Rupdate update_drive UPDATE 1k
Vreset reset_drive 0 PWL(0 0 24000.0n 0 24001.0n {vddd})
Rreset reset_drive RST_N 1k
Vload load_drive 0 PWL(0.0n 0.80000 25200.0n 0.80000 25201.0n 0.80000 29200.0n 0.80000 29201.0n 0.90230 33200.0n 0.90230 33201.0n 0.85120 37200.0n 0.85120 37201.0n 0.85110 41200.0n 0.85110 41201.0n 0.80010 45200.0n 0.80010 45201.0n 0.80020 49200.0n 0.80020 49201.0n 0.80040 53200.0n 0.80040 53201.0n 0.80080 57200.0n 0.80080 57201.0n 0.80160 61200.0n 0.80160 61201.0n 0.80320 65200.0n 0.80320 65201.0n 0.80640 69200.0n 0.80640 69201.0n 0.80000)
