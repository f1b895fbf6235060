* levels above the leaf cells, shared by the whole-circuit benches
.include circuits/capacitors.spice
.include circuits/biquad_lq.spice
.include circuits/firstorder.spice
.include circuits/filter.spice
.include circuits/mux.spice
.include circuits/test_logic.spice
.include circuits/impmonitorfilter.spice
