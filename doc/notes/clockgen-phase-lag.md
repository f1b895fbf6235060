# Lag of the delayed phases

The delayed phase (p1d, p2d) is the NOR of the phase and a copy of it lagged by an rppd and cap_cmim RC (about 10 kOhm and 0.2 pF). It therefore rises together with the advanced phase and falls only once the lagged copy has dropped below the NOR threshold. The lag follows the poly resistor and the MIM cap more than the gate delays, so it stays within 2.2 to 4.4 ns over the corners (clockgen testbench, lag_ns).

An earlier version took the lag from a chain of eight dlygate4sd3 cells. It met the lag but made the clock generator the most expensive block to simulate (see clockgen-simulation-cost.md).
