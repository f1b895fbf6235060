* Folded-cascode OTA as drawn, NMOS input pair at vgnd, inner nets brought out for the wire estimates of ota

.subckt ota_core inp inn out ib vdd vss fold1 fold2 d1 d2 tail mir m1 m2 ncc sense sense1 sense2 catch1 catch2

* bias input, 2 uA from the bias cell
xmpb ib ib vdd vdd sg13_lv_pmos w=10u l=0.8u as=3.4p ad=3.4p ps=20.68u pd=20.68u $ PMOS unit, 8 um2 so that 14 of them stay inside 120 um2

* folding current sources, 14 units
xmp1 fold1 ib vdd vdd sg13_lv_pmos w=140u l=0.8u ng=14 as=29.6p ad=26.6p ps=165.92u pd=145.32u $ 112 um2 for offset
xmp2 fold2 ib vdd vdd sg13_lv_pmos w=140u l=0.8u ng=14 as=29.6p ad=26.6p ps=165.92u pd=145.32u

* input pair and its cascodes
xmn1 d1 inp tail vss sg13_lv_nmos w=160u l=1u ng=8 as=36.4p ad=30.4p ps=203.64u pd=163.04u $ 160 um2 for offset, weak inversion for gm
xmn2 d2 inn tail vss sg13_lv_nmos w=160u l=1u ng=8 as=36.4p ad=30.4p ps=203.64u pd=163.04u
xmc1 fold1 vci d1 vss sg13_lv_nmos w=40u l=0.5u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u $ short and narrow, least drain area on the folding node
xmc2 fold2 vci d2 vss sg13_lv_nmos w=40u l=0.5u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u

* tail, 20 units
xmn0 tail vbn vss vss sg13_lv_nmos w=80u l=4u ng=20 as=16.4p ad=15.2p ps=96.2u pd=87.6u $ long to hold its ratio over the tail's swing

* PMOS cascodes
xmp3 mir vcp fold1 vdd sg13_lv_pmos w=160u l=1u ng=16 as=33.4p ad=30.4p ps=186.68u pd=166.08u $ wide, so 0.15 V saturates it at 0.75 V out
xmp4 out vcp fold2 vdd sg13_lv_pmos w=160u l=1u ng=16 as=33.4p ad=30.4p ps=186.68u pd=166.08u

* NMOS cascodes and mirror
xmn3 mir vcn m1 vss sg13_lv_nmos w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u $ cascode unit
xmn4 out vcn m2 vss sg13_lv_nmos w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
xmn5 m1 mir vss vss sg13_lv_nmos w=20u l=4u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u $ 80 um2, moderate inversion
xmn6 m2 mir vss vss sg13_lv_nmos w=20u l=4u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u

* tail reference
xmp5 vbn ib vdd vdd sg13_lv_pmos w=10u l=0.8u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmn7 vbn vbn vss vss sg13_lv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* NMOS cascode bias
* vcn sits one cascode Vgs plus 0.15 V above vss. That leaves xmn4 enough drain voltage at
* 0.35 V out and still keeps the mirror saturated.
xmp6 vcn ib vdd vdd sg13_lv_pmos w=10u l=0.8u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmn8 vcn vcn ncn vss sg13_lv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u $ one cascode finger
xrn ncn vss vss rppd w=0.5u l=140u $ 73 kOhm
xccn vcn vss cap_cmim w=18u l=18u $ 0.5 pF decoupling

* PMOS cascode bias
* Five replica fingers at 2 uA match the density of the sixteen cascode fingers, so the folding
* sources get the resistor drop and no more.
xmn9 vcp vbn vss vss sg13_lv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmp7 vcp vcp ncp vdd sg13_lv_pmos w=50u l=1u ng=5 as=11p ad=11p ps=62.2u pd=62.2u
xrp vdd ncp vss rppd w=0.5u l=115.4u $ 60 kOhm
xccp vcp vdd cap_cmim w=18u l=18u

* input cascode bias
* vci rides on the tail node, so the pair keeps its drain-source voltage as vgnd headroom
* changes with corner.
xmp8 vci ib vdd vdd sg13_lv_pmos w=10u l=0.8u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmc3 vci vci nci vss sg13_lv_nmos w=5u l=0.5u as=1.7p ad=1.7p ps=10.68u pd=10.68u $ one cascode finger
xrc nci tail vss rppd w=0.5u l=115.4u $ 60 kOhm
xcci vci tail cap_cmim w=18u l=18u
* A large kick still moves the folding nodes by 0.1 to 0.2 V and knocks vci, so the resistor
* is bypassed to shorten its recovery.
xcrc nci tail cap_cmim w=25u l=25u $ 1 pF

* catch
* A small pair on the folding nodes splits six tail units in the ratio of the branch currents.
* Each side, doubled, is held against four units, so a comparator fires only when one branch
* carries less than about half of the other, and never at rest. Its deficit feeds injectors that
* add the same current to both folding nodes, so the output current is unchanged while neither
* cascode can empty in a large kick.
xmk1 sense1 fold1 sense vss sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 2 um2, little gate on the folding node
xmk2 sense2 fold2 sense vss sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmk0 sense vbn vss vss sg13_lv_nmos w=24u l=4u ng=6 as=5.76p ad=4.56p ps=34.88u pd=26.28u $ 6 tail units
xms1 sense1 sense1 vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ wide so the pair keeps 0.1 V or more at ss_cold
xms2 sense2 sense2 vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xmq1 catch1 sense1 vdd vdd sg13_lv_pmos w=16u l=0.5u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u $ twice the pair side; at L=0.3 um the loop testbench found no operating point at ss_cold
xmq2 catch2 sense2 vdd vdd sg13_lv_pmos w=16u l=0.5u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
xmt1 catch1 vbn vss vss sg13_lv_nmos w=16u l=4u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u $ threshold, 4 tail units
xmt2 catch2 vbn vss vss sg13_lv_nmos w=16u l=4u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
xmd1 catch1 catch1 vdd vdd sg13_lv_pmos w=1u l=0.2u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ takes the deficit
xmd2 catch2 catch2 vdd vdd sg13_lv_pmos w=1u l=0.2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmi1 fold1 catch1 vdd vdd sg13_lv_pmos w=5u l=0.2u ng=5 as=1.1p ad=1.1p ps=8.2u pd=8.2u $ 5 times the deficit, short to keep the comparator node light
xmi2 fold2 catch1 vdd vdd sg13_lv_pmos w=5u l=0.2u ng=5 as=1.1p ad=1.1p ps=8.2u pd=8.2u
xmi3 fold1 catch2 vdd vdd sg13_lv_pmos w=5u l=0.2u ng=5 as=1.1p ad=1.1p ps=8.2u pd=8.2u
xmi4 fold2 catch2 vdd vdd sg13_lv_pmos w=5u l=0.2u ng=5 as=1.1p ad=1.1p ps=8.2u pd=8.2u

* bias decoupling
* The folding nodes swing up to 0.2 V during a step and couple into ib through the sources' Cgd.
xcbp vdd ib cap_cmim w=18u l=18u

* output compensation
* The load capacitor keeps the crossover below the mirror pole in the unity-feedback positions.
* Its series resistor puts a zero near 29 MHz, at the fastest crossover, while the loop gain
* above it stays below 0.9.
xrz out ncc vss rppd w=2u l=9u $ 4.5 squares, 1.2 kOhm at tt and 1.07 to 1.33 kOhm over the corners
xcc ncc vss cap_cmim w=55u l=55u $ 4.5 pF, drawn as four 27.5 um plates because the generator stops at 30 um
.ends
