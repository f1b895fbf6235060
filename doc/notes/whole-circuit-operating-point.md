# Operating point of the whole-circuit testbenches

The whole-circuit testbenches (settle, passband, stopband and the drawn biquad's own testbench) start from .ic lines on both plates of every unswitched capacitor. ngspice has to find an operating point that honours them before the transient starts.

## Failure

With the high-Q biquad drawn, the first CI run found no operating point in two runs. At tt and -40 C in the biquad's testbench, and at ss_cold in the stopband run, dynamic gmin stepping, true gmin stepping and source stepping all failed. The transient fallback then ignored the .ic lines and started ota1 at 0.931 V instead of 0.75 V, which the settle post script stopped on. Several other runs reached their point only by source stepping. The same deck with the biquad's schematic in place of its extracted netlist failed the same way at tt and -40 C, and Magic's raw extraction (every finger a device) happened to converge, so the netlist was not the cause. It turned on the order of the matrix, as the loop testbench's operating point had (see its note). Neither itl1=500, gminsteps and srcsteps of 100, nor gmin=1e-10, nor the folding-node and comparator hints that cured the loop testbench helped.

## Fix

`.option rshunt=1e12` puts 1 TOhm from every node to ground. With it, source stepping completed at tt and -40 C and at ss_cold (stopband), and all six corners and temperatures of the biquad's testbench started from their .ic state. The shunt draws 0.8 pA from a summing node at vgnd. Against the 10 MOhm that a 100 fF switched capacitor presents at 1 MHz, that moves an output by about 8 uV, far under every band and limit.
