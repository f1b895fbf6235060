* shared tail of the tone benches: tolerances, rest charges, power and the record for the post script

* The test logic's XSPICE devices make ngspice cut trtol to 1 for the whole circuit unless xtrtol
* is given, which costs four times the time points. At the default reltol a trtol of 7 stopped
* some runs with a collapsed time step just after a phase edge, so it is 3 here. RELTOL 1e-4
* moves neither figure by more than its tolerance (see the note on the tone-run tolerance).
* The pivot threshold is lowered from 1e-3 to 1e-5 because, with the OTA catches in, the default
* took seven times as long to factor the matrix, for the same time points.
* The 1 TOhm shunt on every node lets source stepping find the operating point (see the
* settle testbench).
.option xtrtol=3 reltol=1e-3 pivrel=1e-5 rshunt=1e12

* rest charges on both plates of every unswitched capacitor
.ic v(xdut.xfilter.pre)={vref} v(xdut.buf)={vref}
+ v(xdut.n1)={vref} v(xdut.n2)={vref} v(xdut.n3)={vref} v(xdut.n4)={vref} v(vout)={vref}
+ v(xdut.xfilter.xs1.sum)={vgnd} v(xdut.xfilter.xs2.suma)={vgnd} v(xdut.xfilter.xs2.sumb)={vgnd}
+ v(xdut.xfilter.xs3.suma)={vgnd} v(xdut.xfilter.xs3.sumb)={vgnd}

.save v(vin) v(vout) v(supply) v(vgnd_source) v(vref_source) i(vsupply) i(vvgnd) i(vvref) v(test_out)
+ v(vref) v(xdut.buf) v(xdut.n1) v(xdut.n3)
