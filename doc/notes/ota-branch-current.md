# OTA output-branch current

With 16 tail fingers against 10 folding units, the output branches carried only 1.3 to 2.7 uA, and 1.6 uA at ff_hot. The 50 mV kick that the input capacitors put on the summing node then cut one branch off, its folding node fell by 0.45 V, and the output slewed at about 1 V/us, so the step took 380 to 420 ns at ff_hot. We dropped the tail to 14 fingers and made the tail family 4 um long, which holds the branches at 3.5 to 4.6 uA over the corners. The branch current is a trade against DC gain, because the output resistance falls as it rises, and 14 fingers is the largest tail that keeps 66 dB at 0.75 V out at ss_cold and 95 C.
