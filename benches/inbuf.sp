* input buffer loop gain at three input levels, Middlebrook double injection

* The buffer sits behind the prefilter and drives the first stage's smallest sampled capacitor
* through its switch and the unswitched capacitor into ota2's summing node, the lightest load and
* so the least phase margin. The break sits between out (a) and fb (b).

* supplies and bias through their source impedances
vsupply supply 0 {vdd}
rsupply supply vdd 0.5
ibias vdd ibias 10u
rbias ibias 0 100meg
xbias ibias vdd vdd vdd vdd vdd ib vdd vdd 0 bias

* signal through the prefilter
.param level=0.55
vsignal sig 0 {level}
rsignal sig vin 1k
xprefilter vin in 0 prefilter

* buffer with its break
xdut in a b ib vdd 0 inbuf
vbreak b a dc 0 ac 1
iinject 0 a dc 0 ac 0

* first-stage load: sampled capacitor through its switch, unswitched capacitor to a virtual ground
xswitch a ns vss rppd w=0.5u l=5.8u
xsampled ns 0 cap_cmim w=8.2u l=8.2u
xunswitched a 0 cap_cmim w=14.1u l=14.1u
vvss vss 0 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

foreach level 0.35 0.55 0.75
  alterparam level=$level
  reset
  alter vbreak acmag=1
  alter iinject acmag=0
  op
  print v(in) v(a) > level_{$level}.txt
  ac dec 20 1k 1g
  let tv = -v(a)/v(b)
  set voltage_plot = $curplot
  alter vbreak acmag=0
  alter iinject acmag=1
  ac dec 20 1k 1g
  let ti = (1 + i(vbreak))/(-i(vbreak))
  let tv = {$voltage_plot}.tv
  let t = (tv*ti - 1)/(tv + ti + 2)
  let tre = real(t)
  let tim = imag(t)
  wrdata loop_{$level}.txt tre tim
end
.endc
.end
