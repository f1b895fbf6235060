* settling of ota4 and ota5 inside the high-Q biquad, the settle testbench's whole circuit
* The block is driven by ota3, the low-Q biquad's output stage, and loaded by the monitor ADC's
* 1 pF and the mux, with the full-range input step of the settle testbench.
.include circuits/ota_core.spice
.include circuits/ota.spice
.include circuits/tgate_core.spice
.include circuits/tgate.spice
.include circuits/bias.spice
.include circuits/clockgen.spice
.include circuits/prefilter.spice
.include circuits/inbuf.spice
.include circuits/testbuf.spice
.include benches/settle.sp

* In this deck's matrix order the operating point converges at every corner with 1 TOhm, and
* not at ss_cold and -40 C with the settle testbench's 100 GOhm.
.option rshunt=1e12
