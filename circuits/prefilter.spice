* passive anti-alias prefilter, pole near 200 kHz
.subckt prefilter in out vss

* series resistor, 162 kOhm in ten segments
* w 1 um keeps the 1.5% sheet mismatch from mattering; b=9 bends fold 615 um of body
xr in out vss rppd w=1u l=61.5u b=9

* shunt capacitor, 4.94 pF as four squares
* tau 0.80 us with the resistor, so the pole sits at 199 kHz
xc1 out vss cap_cmim w=28.64u l=28.64u
xc2 out vss cap_cmim w=28.64u l=28.64u
xc3 out vss cap_cmim w=28.64u l=28.64u
xc4 out vss cap_cmim w=28.64u l=28.64u

* wire estimate
cw out vss 20f
.ends prefilter
