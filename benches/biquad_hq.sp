* settling of ota4 and ota5 inside the high-Q biquad, the settle testbench's whole circuit
* The block is driven by ota3, the low-Q biquad's output stage, and loaded by the monitor ADC's
* 1 pF and the mux, with the full-range input step of the settle testbench.
.include benches/settle.sp
