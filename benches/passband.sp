* whole circuit at 5 kHz, test path enabled by a serial load

.include benches/include/levels.spice
.include benches/include/sources.spice
.model test_ctrl_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/test_ctrl"]
.include benches/include/tone_run.spice

* full-range tone from t = 0, raised over its first 100 us
* A raised-cosine onset barely excites the high-Q pole, so the window can open at cycle 150
* instead of 350.
bvin vin_source 0 v = {vref} + 0.2 * sin(6.283185307179586 * 5k * time)
+ * (time < 100u ? 0.5 - 0.5 * cos(3.141592653589793 * time / 100u) : 1)
rvin vin_source vin 1k

* serial load of 1101 (test path on, ota5 to the pin), bit 3 first, then two strobe edges
vrst rst_source 0 pwl(0 0 2u 0 2.002u {vdd})
rrst rst_source rst_n 50
vsdi sdi_source 0 pwl(0 0 3u 0 3.002u {vdd} 6.9u {vdd} 6.902u 0 8.9u 0 8.902u {vdd} 10.9u {vdd} 10.902u 0)
rsdi sdi_source sdi 50
vsclk sclk_source 0 pwl(0 0
+ 4u 0 4.002u {vdd} 5u {vdd} 5.002u 0
+ 6u 0 6.002u {vdd} 7u {vdd} 7.002u 0
+ 8u 0 8.002u {vdd} 9u {vdd} 9.002u 0
+ 10u 0 10.002u {vdd} 11u {vdd} 11.002u 0
+ 12u 0 12.002u {vdd} 13u {vdd} 13.002u 0
+ 14u 0 14.002u {vdd} 15u {vdd} 15.002u 0)
rsclk sclk_source sclk 50
vsle sle_source 0 pwl(0 0 11.5u 0 11.502u {vdd} 15.5u {vdd} 15.502u 0)
rsle sle_source sle 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 20n 350.5u
let power = -v(supply)*i(vsupply) - v(vgnd_source)*i(vvgnd) - v(vref_source)*i(vvref)
let energy = integ(power)
linearize
wrdata passband.txt v(vin) v(vout) v(test_out) energy v(vref) v(xdut.buf) v(xdut.n1) v(xdut.n3)
.endc
.end
