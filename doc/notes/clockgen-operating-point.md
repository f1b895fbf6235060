# Clock generator operating point at low temperature

On the slow corner below about 0 C the operating point of the clock generator did not converge from ngspice's all-zero start. Gmin and source stepping both failed, and every node went to NaN, although the circuit has a single solution for either clock level. The cause is the loop through both phase gates and the two RC enables, which Newton iteration cannot enter from zero at low temperature. We placed a `.nodeset` of both enables at 0 V inside `clockgen`, which is the state with both phases off. The guess is only a starting point, and the operating point then converges to the correct state with the clock starting either high or low.
