* emeladder bench fixtures

* reference current with its source impedance
.subckt iref_source IREF VSS
Iref VSS source 10u
Rsource source VSS 100Meg
Csource source VSS 1p
Rseries source IREF 1k
.ends iref_source

* IOUT pin load, 1 kOhm from the load source with 5 pF at the pin
.subckt pin_load IOUT DRIVE VSS
Rload DRIVE IOUT 1k
Cload IOUT VSS 5p
.ends pin_load
