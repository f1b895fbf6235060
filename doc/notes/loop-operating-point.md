# Operating point of the loop testbench

With the mux-selected positions added, the loop testbench holds twenty OTAs, each with its DC servo, and ten enabled test buffers in one deck. Its first form fed them through 1 mOhm source resistors on vdd, vgnd and vref, and its operating point did not hold up. At ss_cold and 95 C, dynamic gmin stepping, true gmin stepping and source stepping all failed in the first AC run. The transient fallback runs for microseconds, far shorter than a servo takes to settle through its 1 GH choke, so it left the outputs at 0.76 to 1.08 V and one at 0 V. The level check stopped the bench there. At tt and -40 C an explicit `op` ahead of the AC runs failed the same way, while the first AC run then found the point and the second did not.

Every position on its own found its operating point by dynamic gmin stepping at ss_cold and 95 C. On the whole deck the outcome turned on small changes and no option cured it: a 100 GOhm shunt on every node, `itl1=1000`, `itl2=200`, `reltol=1e-3` and a `.nodeset` on every output, summing node, mux output and pin each failed at ss_cold and 95 C in at least one combination, and some of them passed in another. We did not find the exact mechanism. The resistors put 1000 S into the matrix beside device conductances of microsiemens, and they were the one change that settled it.

## Fix

vdd, vgnd and vref are now ideal sources. An operating-point run of the whole deck then converged by dynamic gmin stepping at tt, ss_cold and ff_hot, each at -40 and 95 C, with and without the shunt, and the bench keeps no shunt. It does not move the margins. With the mux idle, ota1, ota3 and ota5 read as on the old deck within 0.1 degrees.

Each AC run now keeps its own operating point (`keepopinfo`), and the post script judges the levels of both runs, because an explicit `op` says nothing about the point that the next AC run finds.

## With the catch

The catch on the OTA's folding branches (see its note) added a comparator and its mirrors to every position, and the operating point failed again at ss_cold and -40 C: gmin and source stepping failed, and the transient fallback left every output at 0.90 to 1.07 V. A `.nodeset` of every output at vref and every summing node and OTA input at vgnd led Newton to the point at all six corners and temperatures, but not at the ss_bcs crossing at -40 C. Hints for each OTA's folding nodes (vdd less 0.13 V) and the catch's comparator nodes (vdd less 0.08 V), their rest values, now lead it there too, with no stepping at all. The margins with the catch, from `signoff sim signoff/filter.toml loop --corner C --at temp=T` on the schematic, are 65.9 degrees at worst (ota1, ff_hot, -40 C).

## Compensation capacitor in four plates

The kit's Magic generator draws a cap_cmim of at most 30 um a side, so the drawn OTA carries its 4.5 pF as four 27.5 um plates. The same four plates in the schematic (one 55 um plate before) put the loop testbench's operating point back on the wrong side: at tt and -40 C the first AC run found ota1 at 0.888 V and the level check stopped the bench. Nothing else had changed. The schematic keeps its one 55 um plate, with which the same run passed (`signoff sim signoff/filter.toml loop --corner tt --at temp=-40`), and LVS compares the drawn plates with it after merging them, by total area (3025 um2 either way). The drawn plates have 220 um more perimeter, 8.8 fF at the kit's 40 aF/um, which is 0.2% of the capacitor.
