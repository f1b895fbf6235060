* loop gain of every filter OTA in each phase, Middlebrook double injection

* Each position is the OTA with the capacitors and switches of its stage held in one phase,
* cut from the stage netlists by benches/loop_networks.tcl. Neighbouring OTA outputs and stage
* inputs are AC grounds at vref, other summing nodes at vgnd.
* The break sits between the network's summing node a and the OTA input b.
* A DC servo through a 1 GH inductor holds the output at vref whatever the offset, and is
* open from 1 kHz up. Resistive DC paths left the operating point to gmin stepping, which
* failed and parked the outputs near 1 V.

.include circuits/capacitors.spice
.include benches/include/loop_networks.spice


.subckt position a b o vgnd vref ib vdd vss
xota vgnd b o ib vdd vss ota
eservo servo vgnd o vref 1
lservo servo a 1g
.ends position

* supplies and references
* Nearly ideal here: on chip vgnd and vref carry 10 pF each, an AC ground at the crossover.
* With 100 Ohm the ten positions share one resistive node and the operating point fails at -40 C.
vsupply supply 0 {vdd}
rsupply supply vdd 1m
vvgnd vgnd_source 0 {vgnd}
rvgnd vgnd_source vgnd 1m
vvref vref_source 0 {vref}
rvref vref_source vref 1m
vsignal sig 0 {vref}

* bias, two cells for ten positions
ibias1 vdd ibias1 10u
ibias2 vdd ibias2 10u
xbias1 ibias1 ib1 ib2 ib3 ib4 ib5 ib6 ib7 vdd 0 bias
xbias2 ibias2 ib8 ib9 ib10 vdd vdd vdd vdd vdd 0 bias

* positions, each with its break source and injection current
xn1 a1 o1 sig vgnd vref vdd 0 net_ota1_p1
xp1 a1 b1 o1 vgnd vref ib1 vdd 0 position
vb1 b1 a1 dc 0 ac 1
ii1 0 a1 dc 0 ac 0
xn2 a2 o2 sig vgnd vref vdd 0 net_ota1_p2
xp2 a2 b2 o2 vgnd vref ib2 vdd 0 position
vb2 b2 a2 dc 0 ac 1
ii2 0 a2 dc 0 ac 0
xn3 a3 o3 sig vgnd vref vdd 0 net_ota2_p1
xp3 a3 b3 o3 vgnd vref ib3 vdd 0 position
vb3 b3 a3 dc 0 ac 1
ii3 0 a3 dc 0 ac 0
xn4 a4 o4 sig vgnd vref vdd 0 net_ota2_p2
xp4 a4 b4 o4 vgnd vref ib4 vdd 0 position
vb4 b4 a4 dc 0 ac 1
ii4 0 a4 dc 0 ac 0
xn5 a5 o5 sig vgnd vref vdd 0 net_ota3_p1
xp5 a5 b5 o5 vgnd vref ib5 vdd 0 position
vb5 b5 a5 dc 0 ac 1
ii5 0 a5 dc 0 ac 0
xn6 a6 o6 sig vgnd vref vdd 0 net_ota3_p2
xp6 a6 b6 o6 vgnd vref ib6 vdd 0 position
vb6 b6 a6 dc 0 ac 1
ii6 0 a6 dc 0 ac 0
xn7 a7 o7 sig vgnd vref vdd 0 net_ota4_p1
xp7 a7 b7 o7 vgnd vref ib7 vdd 0 position
vb7 b7 a7 dc 0 ac 1
ii7 0 a7 dc 0 ac 0
xn8 a8 o8 sig vgnd vref vdd 0 net_ota4_p2
xp8 a8 b8 o8 vgnd vref ib8 vdd 0 position
vb8 b8 a8 dc 0 ac 1
ii8 0 a8 dc 0 ac 0
xn9 a9 o9 sig vgnd vref vdd 0 net_ota5_p1
xp9 a9 b9 o9 vgnd vref ib9 vdd 0 position
vb9 b9 a9 dc 0 ac 1
ii9 0 a9 dc 0 ac 0
xn10 a10 o10 sig vgnd vref vdd 0 net_ota5_p2
xp10 a10 b10 o10 vgnd vref ib10 vdd 0 position
vb10 b10 a10 dc 0 ac 1
ii10 0 a10 dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* output levels at the operating point
op
print v(o1) v(o2) v(o3) v(o4) v(o5) v(o6) v(o7) v(o8) v(o9) v(o10) > levels.txt

* voltage injection
ac dec 20 1k 1g
let k = 1
while k <= 10
  let tv{$&k} = -v(a{$&k})/v(b{$&k})
  let k = k + 1
end
let k = 1
while k <= 10
  alter vb{$&k} acmag=0
  alter ii{$&k} acmag=1
  let k = k + 1
end

* current injection, then the combined loop gain
ac dec 20 1k 1g
let k = 1
while k <= 10
  let ti = (1 + i(vb{$&k}))/(-i(vb{$&k}))
  let tv = ac1.tv{$&k}
  let t = (tv*ti - 1)/(tv + ti + 2)
  let tre = real(t)
  let tim = imag(t)
  wrdata loop_{$&k}.txt tre tim
  let k = k + 1
end
.endc
.end
