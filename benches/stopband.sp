* whole circuit at 60 kHz, test path held in reset

.include benches/include/levels.spice
.include benches/include/sources.spice
.model test_ctrl_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/test_ctrl"]
.include benches/include/tone_run.spice

* full-range tone from t = 0, raised over its first 100 us
* A raised-cosine onset barely excites the high-Q pole, so the window can open at cycle 200
* instead of 350.
bvin vin_source 0 v = {vref} + 0.2 * sin(6.283185307179586 * 60k * time)
+ * (time < 100u ? 0.5 - 0.5 * cos(3.141592653589793 * time / 100u) : 1)
rvin vin_source vin 1k

* test path held in reset
vrst rst_n 0 0
vsclk sclk 0 0
vsdi sdi 0 0
vsle sle 0 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 20n 302u
linearize
wrdata stopband.txt v(vin) v(vout) v(vref) v(xdut.buf) v(xdut.n1) v(xdut.n3)
.endc
.end
