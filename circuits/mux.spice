* Analog test mux, six nodes onto the test buffer input, idle ties to vref

.subckt mux in1 in2 in3 in4 in5 in6 vref out s1 s2 s3 s4 s5 s6 idle vdd vss

* select complements
xinv1 s1b s1 vdd vss sg13g2_inv_1
xinv2 s2b s2 vdd vss sg13g2_inv_1
xinv3 s3b s3 vdd vss sg13g2_inv_1
xinv4 s4b s4 vdd vss sg13g2_inv_1
xinv5 s5b s5 vdd vss sg13g2_inv_1
xinv6 s6b s6 vdd vss sg13g2_inv_1
xinv7 idleb idle vdd vss sg13g2_inv_1

* node switches
* 1u/2u keeps about 4 fF on each OTA output while off, and its 17 kOhm worst case at
* ss_cold gives a time constant of 4.5 ns into the buffer input
xsw1 in1 out s1 s1b vdd vss tgate wn=1u wp=2u l=0.5u
xsw2 in2 out s2 s2b vdd vss tgate wn=1u wp=2u l=0.5u
xsw3 in3 out s3 s3b vdd vss tgate wn=1u wp=2u l=0.5u
xsw4 in4 out s4 s4b vdd vss tgate wn=1u wp=2u l=0.5u
xsw5 in5 out s5 s5b vdd vss tgate wn=1u wp=2u l=0.5u
xsw6 in6 out s6 s6b vdd vss tgate wn=1u wp=2u l=0.5u

* idle tie
xswref vref out idle idleb vdd vss tgate wn=1u wp=2u l=0.5u

* estimated wire load
cwire out vss 10f

.ends mux
