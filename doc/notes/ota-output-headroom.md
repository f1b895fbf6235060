# PMOS headroom at 0.75 V out and 1.08 V

At 1.08 V the two PMOS above the output share 0.33 V when the output sits at 0.75 V, and at 95 C each needs about 0.15 V to stay saturated. The first folding sources (L=1.5 um, moderate inversion) needed 0.16 V alone, so at ss_cold and 95 C the cascode ran at 0.13 V and the gain fell to 54 dB. We moved the PMOS source family to L=0.8 um, which puts the folding sources deeper into weak inversion, and set their drain-source voltage with a resistor under the cascode bias replica instead of a diode ratio, so it tracks the cascode's own gate-source voltage.

The cascodes are now sixteen fingers of W=10 um, L=1 um (160 um in all) at 4 to 5.5 uA, and the resistor is 60 kOhm. That leaves the folding sources about 0.12 V and the cascodes about 0.2 V at 0.75 V out. The replica must run at the cascodes' current density, or the difference in gate-source voltage comes out of the cascodes' share.
