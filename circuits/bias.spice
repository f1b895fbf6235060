* Bias mirror, 10 uA in, seven 2 uA sinks to the amplifiers

.subckt bias ibias ib1 ib2 ib3 ib4 ib5 ib6 ib7 vdd vss

* reference, 5 units
* The resistor holds the cascode gates 0.18 V above the mirror gates, which keeps the mirror
* drains near 0.2 V and leaves every output compliant down to about 0.35 V.
xrr ibias gate vss rppd w=0.5u l=34.6u $ 18 kOhm
xmcr gate ibias src vss sg13_lv_nmos w=20u l=1u ng=5 as=4.4p ad=4.4p ps=26.2u pd=26.2u
xmr src gate vss vss sg13_lv_nmos w=20u l=4u ng=5 as=4.4p ad=4.4p ps=26.2u pd=26.2u $ same unit as the OTA tail

* outputs, one unit each
xmc1 ib1 ibias s1 vss sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm1 s1 gate vss vss sg13_lv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmc2 ib2 ibias s2 vss sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm2 s2 gate vss vss sg13_lv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmc3 ib3 ibias s3 vss sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm3 s3 gate vss vss sg13_lv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmc4 ib4 ibias s4 vss sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm4 s4 gate vss vss sg13_lv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmc5 ib5 ibias s5 vss sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm5 s5 gate vss vss sg13_lv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmc6 ib6 ibias s6 vss sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm6 s6 gate vss vss sg13_lv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmc7 ib7 ibias s7 vss sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm7 s7 gate vss vss sg13_lv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* wire estimates
cwg gate vss 10f
cwi ibias vss 10f
cws src vss 2f
cws1 s1 vss 1f
cws2 s2 vss 1f
cws3 s3 vss 1f
cws4 s4 vss 1f
cws5 s5 vss 1f
cws6 s6 vss 1f
cws7 s7 vss 1f

.ends
