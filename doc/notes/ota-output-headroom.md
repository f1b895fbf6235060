# PMOS headroom at 0.75 V out and 1.08 V

At 1.08 V the two PMOS above the output share 0.33 V when the output sits at 0.75 V, and at 95 C each needs about 0.15 V to stay saturated. The first folding sources (L=1.5 um, moderate inversion) needed 0.16 V alone, so at ss_cold and 95 C the cascode ran at 0.13 V and the gain fell to 54 dB. We moved the PMOS family to W=12 um, L=0.8 um fingers, which puts the folding sources deeper into weak inversion, widened the cascodes to 80 um, and set the folding sources' drain-source voltage with a 70 kOhm resistor under the cascode bias replica instead of a diode ratio, so it tracks the cascode's own gate-source voltage.
