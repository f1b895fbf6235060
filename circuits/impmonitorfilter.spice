* monitor-channel SC low-pass filter, top level
.subckt impmonitorfilter vdd vss vin vout clk vgnd vref ibias test_out rst_n sclk sdi sle sdo

* filter path
xfilter vin vout buf n1 n2 n3 n4 vgnd vref p1 p1b p2 p2b p1d p1db p2d p2db
+ ib1 ib2 ib3 ib4 ib5 ib6 vdd vss filter

* clocks and bias
xclock clk p1 p1b p2 p2b p1d p1db p2d p2db vdd vss clockgen
xbias ibias ib1 ib2 ib3 ib4 ib5 ib6 ib7 vdd vss bias

* test path
xlogic rst_n sclk sdi sle sdo s1 s2 s3 s4 s5 s6 idle test_en test_enb vdd vss test_logic
xmux n1 n2 n3 n4 vout buf vref muxout s1 s2 s3 s4 s5 s6 idle vdd vss mux
xtest muxout test_out test_out ib7 test_en test_enb vdd vss testbuf

* reference decoupling, 10 pF each
* the bottom plates dump their charge on vref every phase, so it gets the same as vgnd
xdg1 vgnd vss cap_cmim w=40.8u l=40.8u
xdg2 vgnd vss cap_cmim w=40.8u l=40.8u
xdg3 vgnd vss cap_cmim w=40.8u l=40.8u
xdg4 vgnd vss cap_cmim w=40.8u l=40.8u
xdr1 vref vss cap_cmim w=40.8u l=40.8u
xdr2 vref vss cap_cmim w=40.8u l=40.8u
xdr3 vref vss cap_cmim w=40.8u l=40.8u
xdr4 vref vss cap_cmim w=40.8u l=40.8u
.ends impmonitorfilter
