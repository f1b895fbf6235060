* high-Q Martin-Sedra biquad, bottom-plate switched, as drawn in layout/biquad_hq.tcl
.include circuits/capacitors.spice
.include circuits/ota_core.spice
.include circuits/tgate_core.spice
.subckt biquad_hq in out mid vgnd vref p1 p1b p2 p2b p1d p1db p2d p2db iba ibb vdd vss

* switch sizes, every L 0.5 um
* signal side 2/4 um, 8 kOhm worst at ss_cold, about 25 ns to 0.1% on 0.3 pF
* virtual-ground side 1/4 um, PMOS-heavy because both devices are weak at 0.8 V and 1.08 V

* first integrator, integrates in phase 1
xa vgnd suma mid iba vdd vss a_fold1 a_fold2 a_d1 a_d2 a_tail a_mir a_m1 a_m2 a_ncc a_sense a_sense1 a_sense2 a_catch1 a_catch2 ota_core
xc10 suma mid cap_hq_c10

* c11 from the output, sampled in phase 2, delivered in phase 1
xc11 c11t c11b cap_hq_c11
xs11a out c11b p2d p2db vdd vss tgate_core wn=2u wp=4u l=0.5u
xs11b vref c11b p1d p1db vdd vss tgate_core wn=2u wp=4u l=0.5u
xs11c c11t vgnd p2 p2b vdd vss tgate_core wn=1u wp=4u l=0.5u
xs11d c11t suma p1 p1b vdd vss tgate_core wn=1u wp=4u l=0.5u

* c13 from the input, same phasing
xc13 c13t c13b cap_hq_c13
xs13a in c13b p2d p2db vdd vss tgate_core wn=2u wp=4u l=0.5u
xs13b vref c13b p1d p1db vdd vss tgate_core wn=2u wp=4u l=0.5u
xs13c c13t vgnd p2 p2b vdd vss tgate_core wn=1u wp=4u l=0.5u
xs13d c13t suma p1 p1b vdd vss tgate_core wn=1u wp=4u l=0.5u

* second integrator, integrates in phase 2
xb vgnd sumb out ibb vdd vss b_fold1 b_fold2 b_d1 b_d2 b_tail b_mir b_m1 b_m2 b_ncc b_sense b_sense1 b_sense2 b_catch1 b_catch2 ota_core
xc20 sumb out cap_hq_c20
xc23 sumb in cap_hq_c23

* c21 damping, discharged in phase 1, across the integrator in phase 2
xc21 c21t c21b cap_hq_c21
xs21a out c21b p2d p2db vdd vss tgate_core wn=2u wp=4u l=0.5u
xs21b vref c21b p1d p1db vdd vss tgate_core wn=2u wp=4u l=0.5u
xs21c c21t sumb p2 p2b vdd vss tgate_core wn=1u wp=4u l=0.5u
xs21d c21t vgnd p1 p1b vdd vss tgate_core wn=1u wp=4u l=0.5u

* c22 from the first integrator, same phasing as c21
* 0.38 pF, so it gets the wider switches to settle in about 40 ns
xc22 c22t c22b cap_hq_c22
xs22a mid c22b p2d p2db vdd vss tgate_core wn=4u wp=8u l=0.5u
xs22b vref c22b p1d p1db vdd vss tgate_core wn=4u wp=8u l=0.5u
xs22c c22t sumb p2 p2b vdd vss tgate_core wn=2u wp=8u l=0.5u
xs22d c22t vgnd p1 p1b vdd vss tgate_core wn=2u wp=8u l=0.5u

.ends biquad_hq
