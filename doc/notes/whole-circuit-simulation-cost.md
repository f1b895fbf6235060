# Whole-circuit transient cost

The first whole-circuit passband run at tt did not finish in 70 minutes. A run of 6 us of the
same deck took 11,478 accepted time points (about 1,900 per simulated microsecond) and 210 s of
CPU, 88% of it in device evaluation. The points come in bursts of about 450 within 5 ns of every
clock edge, and neither trtol, itl4, abstol, the integration method nor a supply decoupling
capacitor moved the count, so the step is not limited by truncation error. At this rate the
550-cycle passband run needs about 4 h and each 400-cycle stopband run about 3 h, far beyond
CI's budget.

Bisecting with diagnostic copies (not product netlists) showed two parts. The clock generator
alone, with 1 pF on each output, takes about 450 points per edge and often stops with "timestep
too small" at the first edge in a standalone deck. Its delay cells (sg13g2_dlygate4sd3_1) and
the rppd of its RC delay, which sees a full-rail swing, are the worst parts. With ideal phase
sources in place of the generator, the rest of the circuit still takes about 675 points per
microsecond. Raising chgtol looked like a cure, but those runs had stopped early with "timestep
too small", so the counts were wrong.

The passband and stopband benches first ran outside CI (`make passband`, `make stopband`). Most of the remaining cost was the simulator's own: the test logic's XSPICE devices made ngspice cut trtol to 1. With `.option xtrtol=3` and the default RELTOL (see the note on the tone-run tolerance) a run took 20 to 45 minutes of one core, so both benches now run in CI, the passband at tt and the stopband at every corner. A raised tone onset, which lets the window open at cycle 200, and a lower pivot threshold shorten them further (see the note on tone-run length).
