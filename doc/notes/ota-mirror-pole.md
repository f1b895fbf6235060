# OTA slewing and the NMOS mirror

A mirror of two 100 um2 devices (W=10 um, L=10 um) in strong inversion at 2 uA gave the mirror node about 2.6 pF against a gm of 25 uS. The mirror pole sat near 1.5 MHz, below the 4 MHz loop crossover, and during a step the mirror gate discharged only through its own shrinking current. A 0.2 V output step then took 470 ns to reach 0.1%. We run the mirror in moderate inversion (two fingers of W=10 um, L=4 um, 80 um2 each), which moves the pole well above the crossover.

At 4 to 5.5 uA the mirror pole is still only about 12 MHz at 95 C and 25 MHz at -40 C, and it is the main limit on the crossover in the unity-feedback positions. A mirror of four W=10 um, L=2 um fingers raises the pole by half but costs 3 to 4 dB of gain at 0.35 V out, so we kept L=4 um and compensate at the output instead.
