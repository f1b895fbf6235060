* Non-overlapping two-phase clock generator, advanced and delayed phases

.subckt clockgen clk p1 p1b p2 p2b p1d p1db p2d p2db vdd vss

* clock input
xinvclk ckb clk vdd vss sg13g2_inv_1

* phase 1
* The delayed phase is the NOR of the phase and its RC-lagged copy, so it rises with
* the advanced phase and falls 2 to 5 ns after it. Its rise adds no separate edge to simulate.
xgate1 phase1b clk enable1 vdd vss sg13g2_nand2_1
xdrv1 p1 phase1b vdd vss sg13g2_inv_4
xinv1 phase1 phase1b vdd vss sg13g2_inv_1
xdrv1b p1b phase1 vdd vss sg13g2_inv_4
xlagres1 phase1 lag1 vss rppd w=0.5u l=11.5u b=1
xlagcap1 lag1 vss cap_cmim w=12u l=12u
xnor1 late1b phase1 lag1 vdd vss sg13g2_nor2_1
xdrv1d p1d late1b vdd vss sg13g2_inv_4
xinv1d late1 late1b vdd vss sg13g2_inv_1
xdrv1db p1db late1 vdd vss sg13g2_inv_4

* phase 2
xgate2 phase2b ckb enable2 vdd vss sg13g2_nand2_1
xdrv2 p2 phase2b vdd vss sg13g2_inv_4
xinv2 phase2 phase2b vdd vss sg13g2_inv_1
xdrv2b p2b phase2 vdd vss sg13g2_inv_4
xlagres2 phase2 lag2 vss rppd w=0.5u l=11.5u b=1
xlagcap2 lag2 vss cap_cmim w=12u l=12u
xnor2 late2b phase2 lag2 vdd vss sg13g2_nor2_1
xdrv2d p2d late2b vdd vss sg13g2_inv_4
xinv2d late2 late2b vdd vss sg13g2_inv_1
xdrv2db p2db late2 vdd vss sg13g2_inv_4

* non-overlap delay, phase 2 to phase 1
* The enable ramp drives the NAND directly. The reset transistor empties the cap as
* soon as p2d rises, because a slow RC decay towards ground costs many time steps.
xres1 p2db enable1 vss rppd w=0.5u l=23.4u b=7
xcap1 enable1 vss cap_cmim w=11.5u l=11.5u
xreset1 enable1 p2d vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ empties 0.2 pF within the p2d edge

* non-overlap delay, phase 1 to phase 2
xres2 p1db enable2 vss rppd w=0.5u l=23.4u b=7
xcap2 enable2 vss cap_cmim w=11.5u l=11.5u
xreset2 enable2 p1d vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ empties 0.2 pF within the p1d edge

* estimated wire load
cwire1 enable1 vss 3f
cwire2 enable2 vss 3f
cwire3 lag1 vss 3f
cwire4 lag2 vss 3f
cwire5 p1 vss 5f
cwire6 p1b vss 5f
cwire7 p2 vss 5f
cwire8 p2b vss 5f
cwire9 p1d vss 5f
cwire10 p1db vss 5f
cwire11 p2d vss 5f
cwire12 p2db vss 5f

* start-up guess
* The operating point does not converge below about 0 C on the slow corner from an
* all-zero guess, so both enables start low, which holds both phases off.
.nodeset v(enable1)=0 v(enable2)=0

.ends clockgen
