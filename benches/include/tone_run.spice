* shared tail of the tone benches: rest charges, power and the record for the post script

* rest charges on both plates of every unswitched capacitor
.ic v(xdut.xfilter.pre)={vref} v(xdut.buf)={vref}
+ v(xdut.n1)={vref} v(xdut.n2)={vref} v(xdut.n3)={vref} v(xdut.n4)={vref} v(vout)={vref}
+ v(xdut.xfilter.xs1.sum)={vgnd} v(xdut.xfilter.xs2.suma)={vgnd} v(xdut.xfilter.xs2.sumb)={vgnd}
+ v(xdut.xfilter.xs3.suma)={vgnd} v(xdut.xfilter.xs3.sumb)={vgnd}

.save v(vin) v(vout) v(supply) v(vgnd_source) v(vref_source) i(vsupply) i(vvgnd) i(vvref) v(test_out)
