* Non-overlapping two-phase clock generator, advanced and delayed phases

.subckt clockgen clk p1 p1b p2 p2b p1d p1db p2d p2db vdd vss

* clock input
xinclk0 clkn clk vdd vss sg13g2_inv_1
xinclk1 ck clkn vdd vss sg13g2_inv_1
xinclk2 ckb ck vdd vss sg13g2_inv_1

* phase gates
* Each phase may start only once the other half's delayed phase has been low for
* the RC delay below, so the non-overlap follows rppd and cap_cmim, not the gate delays.
xgate1 g1 ck enable1 vdd vss sg13g2_nand2_1
xgate2 g2 ckb enable2 vdd vss sg13g2_nand2_1

* advanced phase 1
* inv_8 drivers give 1.2 ns edges into 1 pF at ss_cold
xadv1a a1 g1 vdd vss sg13g2_inv_2
xadv1b a1n a1 vdd vss sg13g2_inv_2
xdrv1 p1 a1n vdd vss sg13g2_inv_8
xdrv1b p1b a1 vdd vss sg13g2_inv_8

* advanced phase 2
xadv2a a2 g2 vdd vss sg13g2_inv_2
xadv2b a2n a2 vdd vss sg13g2_inv_2
xdrv2 p2 a2n vdd vss sg13g2_inv_8
xdrv2b p2b a2 vdd vss sg13g2_inv_8

* delayed phase 1
* eight dlygate4sd3 cells for a lag of 2 to 4.5 ns over the corners
xdly1a d1a a1 vdd vss sg13g2_dlygate4sd3_1
xdly1b d1b d1a vdd vss sg13g2_dlygate4sd3_1
xdly1c d1c d1b vdd vss sg13g2_dlygate4sd3_1
xdly1d d1d d1c vdd vss sg13g2_dlygate4sd3_1
xdly1e d1e d1d vdd vss sg13g2_dlygate4sd3_1
xdly1f d1f d1e vdd vss sg13g2_dlygate4sd3_1
xdly1g d1g d1f vdd vss sg13g2_dlygate4sd3_1
xdly1h d1 d1g vdd vss sg13g2_dlygate4sd3_1
xdel1a d1n d1 vdd vss sg13g2_inv_2
xdel1b d1p d1n vdd vss sg13g2_inv_2
xdrv1d p1d d1n vdd vss sg13g2_inv_8
xdrv1db p1db d1p vdd vss sg13g2_inv_8

* delayed phase 2
xdly2a d2a a2 vdd vss sg13g2_dlygate4sd3_1
xdly2b d2b d2a vdd vss sg13g2_dlygate4sd3_1
xdly2c d2c d2b vdd vss sg13g2_dlygate4sd3_1
xdly2d d2d d2c vdd vss sg13g2_dlygate4sd3_1
xdly2e d2e d2d vdd vss sg13g2_dlygate4sd3_1
xdly2f d2f d2e vdd vss sg13g2_dlygate4sd3_1
xdly2g d2g d2f vdd vss sg13g2_dlygate4sd3_1
xdly2h d2 d2g vdd vss sg13g2_dlygate4sd3_1
xdel2a d2n d2 vdd vss sg13g2_inv_2
xdel2b d2p d2n vdd vss sg13g2_inv_2
xdrv2d p2d d2n vdd vss sg13g2_inv_8
xdrv2db p2db d2p vdd vss sg13g2_inv_8

* non-overlap delay, phase 2 to phase 1
* 100 kOhm and 0.2 pF: RC of 20 ns, about 14 ns to the inverter threshold
xres1 p2db rc1 vss rppd w=0.5u l=23.4u b=7
xcap1 rc1 vss cap_cmim w=11.5u l=11.5u
xsharp1a rc1n rc1 vdd vss sg13g2_inv_1
xsharp1b enable1 rc1n vdd vss sg13g2_inv_1

* non-overlap delay, phase 1 to phase 2
xres2 p1db rc2 vss rppd w=0.5u l=23.4u b=7
xcap2 rc2 vss cap_cmim w=11.5u l=11.5u
xsharp2a rc2n rc2 vdd vss sg13g2_inv_1
xsharp2b enable2 rc2n vdd vss sg13g2_inv_1

* estimated wire load
cwire1 rc1 vss 3f
cwire2 rc2 vss 3f
cwire3 p1 vss 5f
cwire4 p1b vss 5f
cwire5 p2 vss 5f
cwire6 p2b vss 5f
cwire7 p1d vss 5f
cwire8 p1db vss 5f
cwire9 p2d vss 5f
cwire10 p2db vss 5f

* start-up guess
* The operating point does not converge below about 0 C on the slow corner from an
* all-zero guess, so both enables start low, which holds both phases off.
.nodeset v(enable1)=0 v(enable2)=0

.ends clockgen
