* Folded-cascode OTA, NMOS input pair at vgnd, single-ended output

.subckt ota inp inn out ib vdd vss

* bias input, 2 uA from the bias cell
xmpb ib ib vdd vdd sg13_lv_pmos w=12u l=0.8u as=4.08p ad=4.08p ps=24.68u pd=24.68u $ PMOS unit, deep enough in weak inversion to leave 0.14 V for the folding sources

* folding current sources, 10 units
xmp1 fold1 ib vdd vdd sg13_lv_pmos w=120u l=0.8u ng=10 as=26.4p ad=22.8p ps=148.4u pd=123.8u $ 96 um2 for offset
xmp2 fold2 ib vdd vdd sg13_lv_pmos w=120u l=0.8u ng=10 as=26.4p ad=22.8p ps=148.4u pd=123.8u

* input pair and its cascodes
xmn1 d1 inp tail vss sg13_lv_nmos w=160u l=1u ng=8 as=36.4p ad=30.4p ps=203.6u pd=163u $ 160 um2 for offset, weak inversion for gm
xmn2 d2 inn tail vss sg13_lv_nmos w=160u l=1u ng=8 as=36.4p ad=30.4p ps=203.6u pd=163u
xmc1 fold1 vci d1 vss sg13_lv_nmos w=80u l=1u ng=8 as=18.2p ad=15.2p ps=103.6u pd=83.04u $ lifts the pair's poor NMOS output resistance off the folding node
xmc2 fold2 vci d2 vss sg13_lv_nmos w=80u l=1u ng=8 as=18.2p ad=15.2p ps=103.6u pd=83.04u

* tail, 14 units
xmn0 tail vbn vss vss sg13_lv_nmos w=56u l=4u ng=14 as=11.84p ad=10.64p ps=69.92u pd=61.32u $ long to hold its ratio over the tail's 0.45 to 0.62 V

* PMOS cascodes
xmp3 mir vcp fold1 vdd sg13_lv_pmos w=80u l=1u ng=4 as=21.2p ad=15.2p ps=122.1u pd=81.52u $ wide, so 0.15 V saturates it at 0.75 V out
xmp4 out vcp fold2 vdd sg13_lv_pmos w=80u l=1u ng=4 as=21.2p ad=15.2p ps=122.1u pd=81.52u

* NMOS cascodes and mirror
xmn3 mir vcn m1 vss sg13_lv_nmos w=40u l=2u ng=2 as=13.6p ad=7.6p ps=81.36u pd=40.76u $ long for gain, NMOS output resistance is low
xmn4 out vcn m2 vss sg13_lv_nmos w=40u l=2u ng=2 as=13.6p ad=7.6p ps=81.36u pd=40.76u
xmn5 m1 mir vss vss sg13_lv_nmos w=20u l=4u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u $ 80 um2, moderate inversion
xmn6 m2 mir vss vss sg13_lv_nmos w=20u l=4u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u

* tail reference
xmp5 vbn ib vdd vdd sg13_lv_pmos w=12u l=0.8u as=4.08p ad=4.08p ps=24.68u pd=24.68u
xmn7 vbn vbn vss vss sg13_lv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* NMOS cascode bias
* vcn sits one cascode Vgs plus 0.18 V above vss, which keeps the mirror saturated at every corner.
xmp6 vcn ib vdd vdd sg13_lv_pmos w=12u l=0.8u as=4.08p ad=4.08p ps=24.68u pd=24.68u
xmn8 vcn vcn ncn vss sg13_lv_nmos w=20u l=2u as=6.8p ad=6.8p ps=40.68u pd=40.68u $ one cascode finger
xrn ncn vss vss rppd w=0.5u l=173u $ 90 kOhm
xccn vcn vss cap_cmim w=18u l=18u $ 0.5 pF decoupling

* PMOS cascode bias
xmn9 vcp vbn vss vss sg13_lv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmp7 vcp vcp ncp vdd sg13_lv_pmos w=40u l=1u ng=2 as=13.6p ad=7.6p ps=81.36u pd=40.76u $ two cascode fingers
xrp vdd ncp vss rppd w=0.5u l=134.6u $ 70 kOhm
xccp vcp vdd cap_cmim w=18u l=18u

* input cascode bias
* vci rides on the tail node, so the pair keeps its drain-source voltage as vgnd headroom
* changes with corner.
xmp8 vci ib vdd vdd sg13_lv_pmos w=12u l=0.8u as=4.08p ad=4.08p ps=24.68u pd=24.68u
xmc3 vci vci nci vss sg13_lv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u $ one cascode finger
xrc nci tail vss rppd w=0.5u l=115.4u $ 60 kOhm
xcci vci tail cap_cmim w=18u l=18u

* bias decoupling
* The folding nodes swing 0.4 V during a step and couple into vbp through the sources' Cgd.
xcbp vdd ib cap_cmim w=18u l=18u

* wire estimates
cwf1 fold1 vss 4f
cwf2 fold2 vss 4f
cwd1 d1 vss 3f
cwd2 d2 vss 3f
cwt tail vss 4f
cwm mir vss 3f
cwm1 m1 vss 2f
cwm2 m2 vss 2f
cwo out vss 5f

.ends
