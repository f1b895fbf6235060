* fifth-order elliptic SC low-pass: prefilter, input buffer, three stages
.subckt filter vin vout buf n1 n2 n3 n4 vgnd vref p1 p1b p2 p2b p1d p1db p2d p2db
+ ib1 ib2 ib3 ib4 ib5 ib6 vdd vss

* anti-alias and buffer
xpre vin pre vss prefilter
xbuf pre buf buf ib6 vdd vss inbuf

* stage order and pairing from the capacitance search
* first-order, then low-Q with the 73 kHz zeros, then high-Q with the 48 kHz zeros
xs1 buf n1 vgnd vref p1 p1b p2 p2b p1d p1db p2d p2db ib1 vdd vss firstorder
xs2 n1 n3 n2 vgnd vref p1 p1b p2 p2b p1d p1db p2d p2db ib2 ib3 vdd vss biquad_lq
xs3 n3 vout n4 vgnd vref p1 p1b p2 p2b p1d p1db p2d p2db ib4 ib5 vdd vss biquad_hq
.ends filter
