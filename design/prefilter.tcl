# Prefilter nominal values, from circuits/prefilter.spice
# rppd: 260 ohm/sq, w 1 um (1.006 um effective), ten segments of 61.5 um and nine bends (626.4 um effective)
# cap_cmim: four squares of 28.64 um at 1.5 fF/um2 and 40 aF/um
dict set design prefilter resistance_ohm [expr {260.0 * 626.4 / 1.006 + 2 * 35.0}]
dict set design prefilter capacitance_f [expr {4 * (1.5e-15 * 28.64 ** 2 + 40e-18 * 4 * 28.64)}]
dict set design prefilter tau_s [expr {[dict get $design prefilter resistance_ohm] * [dict get $design prefilter capacitance_f]}]
