* bench sources with their impedances, and the IP's loads
vsupply supply 0 {vdd}
rsupply supply vdd 0.5
vvgnd vgnd_source 0 {vgnd}
rvgnd vgnd_source vgnd 100
vvref vref_source 0 {vref}
rvref vref_source vref 100
ibias vdd ibias 10u
rbias ibias 0 100meg

* clock, 1 MHz with 2 ns edges, phase 1 while high
vclock clock_source 0 pulse(0 {vdd} 0.5u 2n 2n 498n 1u)
rclock clock_source clk 50

* monitor ADC sampling capacitor and the test pin load
cadc vout 0 1p
ctest test_out 0 10p
rtest test_out 0 1meg

xdut vdd 0 vin vout clk vgnd vref ibias test_out rst_n sclk sdi sle sdo impmonitorfilter
