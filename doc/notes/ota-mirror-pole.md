# OTA slewing and the NMOS mirror

A mirror of two 100 um2 devices (W=10 um, L=10 um) in strong inversion at 2 uA gave the mirror node about 2.6 pF against a gm of 25 uS. The mirror pole sat near 1.5 MHz, below the 4 MHz loop crossover, and during a step the mirror gate discharged only through its own shrinking current. A 0.2 V output step then took 470 ns to reach 0.1%. We run the mirror at 4 to 5 uA in moderate inversion (two fingers of W=10 um, L=4 um, 80 um2 each), which moves the pole well above the crossover and brings settling in the representative loop to 320 ns or less at every corner.
