# Operating point of the whole-circuit testbenches

The whole-circuit testbenches (settle, passband, stopband and the drawn biquad's own testbench) start from .ic lines on both plates of every unswitched capacitor. ngspice has to find an operating point that honours them before the transient starts.

## Failure

With the high-Q biquad drawn, the first CI run found no operating point in two runs. At tt and -40 C in the biquad's testbench, and at ss_cold in the stopband run, dynamic gmin stepping, true gmin stepping and source stepping all failed. The transient fallback then ignored the .ic lines and started ota1 at 0.931 V instead of 0.75 V, which the settle post script stopped on. Several other runs reached their point only by source stepping. The same deck with the biquad's schematic in place of its extracted netlist failed the same way at tt and -40 C, and Magic's raw extraction (every finger a device) happened to converge, so the netlist was not the cause. It turned on the order of the matrix, as the loop testbench's operating point had (see its note). Neither itl1=500, gminsteps and srcsteps of 100, nor gmin=1e-10, nor the folding-node and comparator hints that cured the loop testbench helped.

## Fix

`.option rshunt` puts a resistor from every node to ground, which makes the matrix better conditioned for the stepping methods. It is no cure by itself, because which value converges still turns on the matrix order. We checked each whole-circuit run of CI by its operating point alone (the same decks and netlists, the transient cut to 20 ns):

| deck | 1 TOhm | 100 GOhm |
|---|---|---|
| settle, six corners and temperatures | tt at -40 C failed, the rest converged | all six converged |
| biquad_hq (same circuit, other cell order) | all six converged | ss_cold at -40 C failed |
| passband tt, stopband at three corners | all converged | passband and two stopband corners converged, stopband ss_cold was not read |

So the settle testbench sets 100 GOhm, the biquad's testbench sets 1 TOhm after including it, and the tone runs keep 1 TOhm. The shunt draws at most 8 pA from a summing node at vgnd. Against the 10 MOhm that a 100 fF switched capacitor presents at 1 MHz, that moves an output by about 80 uV at 100 GOhm and 8 uV at 1 TOhm, and in a held phase it adds a straight ramp that the settle measure takes out with the rest of the drift.

This stays fragile. A change that reorders the netlist can put another run in the wrong basin, and the settle post script's start-state check is what catches it. A deck that found its operating point from a stored solution (.nodeset of every node from a converged run) would not depend on the order, and is the next step if it happens again.
