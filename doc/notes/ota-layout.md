# OTA core layout

The folded-cascode OTA (subcircuit `ota_core` of circuits/ota_core.spice) is drawn by `draw_ota_core` in layout/ota.tcl. Every transistor, resistor and MIM capacitor is an instance of the kit's Magic generators with the schematic's sizes. Our own script only places them and wires them. `magic ... layout/ota_run.tcl` draws the cell alone into build/layout/ota_core.gds.

## Arrangement

The transistors stand in nine horizontal rows between the vss rail at the bottom and the vdd rail at the top. The three PMOS rows share one n-well under the vdd rail. Each row has its substrate or n-well tie along its lower edge, so no diffusion is more than about 12 um from a tie.

| Row (bottom to top) | Devices | Arrangement |
|---|---|---|
| resistors | xrn, xrp, xrc, xrz | straight rppd segments in series (10 x 14 um, 8 x 14.4 um, 8 x 14.4 um, 1 x 9 um) |
| n3 | xmn3, xmn4, xmn8, xmn5, xmn6 | cascodes as ABBA halves, mirror as one diffusion with drains A BB A, dummies at the ends |
| n6, n5, n4 | xmn0, xmk0, xmt1, xmt2, xmn7, xmn9 | all 36 vbn fingers on three shared diffusions, sources on vss, dummy fingers at the ends of n5 and n4 |
| n2 | xmn1, xmn2 | one 16-finger diffusion with the drains A BB AA BB AA BB AA BB A (common centroid), dummies at both ends |
| n1 | xmc1, xmc2, xmc3, xmk1, xmk2 | input cascodes as ABBA halves with dummies, catch pair side by side |
| pc | xmi1 to xmi4, xmd1, xmd2, xmq1, xmq2, xms1, xms2 | catch devices in pairs |
| pb | xmp3, xmp4, xmp7 | cascodes as ABBAABBA quarters between dummies |
| pa | xmp1, xmp2, xmpb, xmp5, xmp6, xmp8 | folding sources as one 28-finger diffusion with the drains A BB AA ... A, single bias fingers beside, dummies at the ends |

A shared diffusion with alternating drains is the most compact way to interdigitate two devices with a common source, and it is exactly symmetric: the 28 fingers of xmp1 and xmp2 give each device 14 fingers with the same centroid. The input pair uses the same pattern with separate gate nets per finger.

The wiring follows one pattern everywhere. Every source and drain column has its own Metal2 strip from the generator. Each net in a row gets one horizontal Metal3 track, either over the diffusion or in a channel under the row, and each column drops a Via2 on its net's track. The gates are contacted at the top only, and a Metal2 stub from every finger reaches a gate track above the row. One vertical Metal4 spine per net joins its tracks in all rows. The five bias capacitors stand in a column to the right of the transistors and reach their spines through Metal5 straps (top plates through TopMetal1 and TopVia1 first). The four compensation plates stand in a second column on one Metal5 sheet, which is tied to the vss rail at the bottom. Their top plates are joined on TopMetal1 and go down to the zero resistor xrz.

The summing node leaves the pair's gate track to the left and runs up the left edge on Metal4 to its pin. A vss spine runs between it and the out spine.

## Pins

The cell is 131.52 um by 139.24 um (18,313 um2), with its origin at the lower-left corner.

| Pin | Layer | Rectangle (um) |
|---|---|---|
| vdd | Metal3 over Metal1 | (0, 136.84) to (131.52, 139.24) |
| vss | Metal3 over Metal1 | (0, 0) to (131.52, 2.4) |
| inn | Metal4 | (0.7, 138.24) to (1.3, 139.24) |
| out | Metal4 | (2.7, 138.24) to (3.3, 139.24) |
| inp | Metal3 | (0, 81.74) to (0.6, 82.04) |
| ib | Metal3 | (0, 134.59) to (0.6, 134.89) |

The inner nets of `ota_core` (fold1 to catch2) are labelled as ports as well, each on one of its Metal3 tracks, so the extracted cell has the schematic's 20 ports.

## Checks

Magic writes rppd without EXTBlock (111/0), and the kit's LVS deck then finds no resistor. layout/extblock.py adds it to the GDS after Magic: each resistor's poly grown by 0.18 um, merged across neighbours in the top cell because separate blocks 0.14 um apart break EXTB.b (0.31 um). The top-level script must run it on its own GDS too.

The cell was checked alone with signoff (drc, lvs and pex) on a scratch configuration that is not kept, so the logs named below are not in the repository. The whole block repeats DRC and LVS with the cell inside it (see the note on the high-Q biquad layout).

| Check | Result | Log |
|---|---|---|
| KLayout DRC, kit deck | 0 errors | build/signoff/cell/drc/ |
| LVS against ota_core with all 20 ports | circuits match uniquely, 67 devices after merging | build/signoff/cell/cells/ota_core/netgen.out |
| Ties within 20 um (a scratch KLayout script on the GDS) | no N+ outside the well and no P+ inside it farther than 20 um from a tie | build/check/ties.log |

Magic's extraction gives 1,003 fF of wiring capacitance in all. The total on the nets that matter most, from the extracted netlist of that run:

| Net | Wiring capacitance (fF) |
|---|---|
| inn | 45.7 (1.4 of it to out, 5.1 to inp) |
| inp | 38.0 |
| out | 69.0 |
| fold1 | 92.0 |
| fold2 | 73.9 |

These are far above the schematic's wire estimates (4 fF on each folding node, 5 fF on out), because each track runs over a whole interdigitated row and the spines cross the cell. The loop benches should be rerun on the extracted netlist before this layout is relied on.

## Open points

- The cell is large. The capacitors beside the transistors take about 60 um of the width, and could move over the transistor rows.
- inn reaches the top edge through a 69 um spine, and fold1 carries 18 fF more than fold2. A summing node pin lower on the left edge, or the pair row nearer the top, would shorten it.
- The resistors are series segments rather than one bent resistor. The kit's rppd model adds a head resistance (rzspec) at the ends of every segment, which by our reading adds about 1.7% to xrn. This was not simulated. The model also takes a bend count b, so a bent resistor drawn as one device would avoid it.
