* Transmission gate, sg13_lv, long channel

.subckt tgate a b on onb vdd vss wn=2u wp=4u l=0.5u
xcore a b on onb vdd vss tgate_core wn={wn} wp={wp} l={l}

* estimated wire load
cwa a vss 2f
cwb b vss 2f
.ends tgate
