# PMOS cascode bias replica

The PMOS cascode bias is a diode-connected replica on a 60 kOhm resistor, so the folding sources get the resistor drop as their drain-source voltage. When the output branch grew to 5 uA over sixteen cascode fingers, the replica still ran 2 uA through a single finger. Its gate-source voltage then exceeded the cascodes' own by about 55 mV, which was taken from the cascodes. At 1.08 V, 95 C and 0.75 V out the cascode dropped out of saturation and the DC gain fell to 60 to 62 dB. The replica is now five fingers of the cascode unit (W=10 um, L=1 um), so its current density matches the cascodes, and the gain at that point is back to 66.4 dB.
