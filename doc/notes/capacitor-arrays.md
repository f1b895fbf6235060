# Capacitor arrays of the high-Q biquad

The capacitors of the high-Q biquad are drawn as two cells, one for each integrator: caps_hq_first holds c10, c11 and c13, and caps_hq_second holds c20, c21, c22 and c23. Each cell is one array of cap_cmim plates from the kit's generator on a 12.7 um pitch. Every slot holds either an 8.1 um unit or a capacitor's remainder square, centred in the slot. A full ring of dummy units surrounds the array, and the few slots that are left over inside are dummies as well. Both plates of every dummy are on vss. The procedures `caps::draw_first` and `caps::draw_second` in `layout/capacitors.tcl` draw the cells, and `layout/capacitors_run.tcl` draws both alone into `build/layout/`.

## Placement

The maps show the inner slots from the top row down. The ring (not shown) adds one row or column of dummies on every side. A name ending in r is the remainder square, and d is a dummy.

caps_hq_first, 3 by 3 inside, 5 by 5 with the ring:

```
c10  c10   c10
c11  c10r  c13
c10  d     c10
```

caps_hq_second, 7 by 6 inside, 9 by 8 with the ring:

```
c20  d    c23   d     c20  c20  c20
c20  c20  c23   c22   c23  c20  c20
c20  c20  c23r  c22   c23  c20  d
c20  c20  c20r  c22r  c21  c20  c20
c20  c20  c20   c22   c23  c20  c20
c20  c23  d     d     c20  c23  c20
```

In the first cell the remainder of c10 takes the centre slot, with c11 and c13 on either side of it. Five units cannot be placed symmetrically around a remainder, so the fifth unit of c10 sits above it and the slot below is a dummy.

The second cell has no centre slot, because the top-plate wiring (below) needs c22 in the middle column and c21 beside it. All of c22 is in the centre column, with its remainder and third unit in the two rows next to the centre. The remainders of c20 and c23 take the nearest slots that can reach sumb. The units of c20 and c23 and the three spare dummies were then placed by a swap search that minimises the area-weighted centroid error of c23 (weighted four times) and c20, with the dummies kept on the edge of the inner array so that their plates can join the ring.

The centroid errors below are area weighted over every plate of a capacitor, measured from the MIM centres in the drawn cells to the centre of the ring.

| cell | capacitor | plates | MIM area | error x | error y | error |
|---|---|---|---|---|---|---|
| caps_hq_first | c10 | 5 + remainder | 361.46 um2 | 0.000 um | +2.305 um | 2.305 um |
| caps_hq_first | c11 | 1 | 65.61 um2 | -12.700 um | 0.000 um | 12.700 um |
| caps_hq_first | c13 | 1 | 65.61 um2 | +12.700 um | 0.000 um | 12.700 um |
| caps_hq_second | c20 | 23 + remainder | 1534.38 um2 | -0.210 um | +0.167 um | 0.268 um |
| caps_hq_second | c21 | 1 | 65.61 um2 | +12.700 um | -6.350 um | 14.199 um |
| caps_hq_second | c22 | 3 + remainder | 248.02 um2 | +0.001 um | +0.370 um | 0.370 um |
| caps_hq_second | c23 | 7 + remainder | 497.28 um2 | +0.705 um | -0.352 um | 0.788 um |

The 0.001 um of c22 in x comes from centring its 8.355 um remainder plate in a 9.3 um slot on the 5 nm grid.

## Wiring

Every top plate goes up to TopMetal1 through the generator's Vmim field, and every bottom plate is the unit's own Metal5.

Top plates are joined on TopMetal1. Each column gap holds at most one vertical TopMetal1 track (1.7 um wide, 1.65 um from the plates' TopMetal1 on both sides), and each plate takes a horizontal strap into the gap on its left or right that carries its net. A column can therefore reach only two top-plate nets, which fixes the gap nets:

| cell | gaps, left to right |
|---|---|
| caps_hq_first | c11t, suma, suma, c13t |
| caps_hq_second | unused, sumb, sumb, c22t, c21t, sumb, sumb, unused |

The sumb tracks (and the two suma tracks) are joined by a TopMetal1 bus in the row gap under the top ring row, and one track of each carries the net down to its pin. The single-plate nets c11t, c13t, c21t and c22t run straight down from their plates to the bottom edge. A vss strip on Metal4, 0.3 um wider than the track on each side, lies under every top-plate track from the bottom ring row up. It takes vss from the ring's Metal5 through Via4 and keeps clock lines on the lower metals away from the summing nodes.

Bottom plates are joined on Metal4 tracks (0.8 um wide) under the columns, one track a net, with two Via4 cuts in the plate margin below the MIM and two above it. The tracks of different nets in a column sit in fixed slots, so they never cross.

- caps_hq_first: the three mid tracks meet in a Metal4 bus under the bottom ring row, between c11b on the left and c13b on the right, which run straight down.
- caps_hq_second: out and in are spread over six columns, and c21b and c22b run straight down from the middle, so they cannot all be joined on one layer. Both nets rise above the top ring row instead. in meets a Metal5 bus 0.8 um above the ring and out a Metal4 bus above that, so the out tracks pass under the in bus. out comes down under the left ring column and in under the right one, both shielded by the ring's Metal5.

The dummies are joined into one Metal5 ring by bridges across the gaps, and each inner dummy is bridged to the ring on its nearest side. Every dummy's top plate drops to its own Metal5 through one TopVia1 just outside the plate, to the south for most dummies and into the column gap for the top ring row, because the row gap below that row holds the bus.

## Cells and pins

Both cells have their origin at the lower-left corner. Every pin is on the bottom edge, and Metal1 to Metal3 are free over the whole cell.

| cell | size |
|---|---|
| caps_hq_first | 60.1 um by 63.1 um |
| caps_hq_second | 110.9 um by 104.6 um |

| cell | pin | layer | x0 | y0 | x1 | y1 |
|---|---|---|---|---|---|---|
| caps_hq_first | c11t | TopMetal1 | 10.150 | 0 | 11.850 | 1.700 |
| caps_hq_first | suma | TopMetal1 | 22.850 | 0 | 24.550 | 1.700 |
| caps_hq_first | c13t | TopMetal1 | 48.250 | 0 | 49.950 | 1.700 |
| caps_hq_first | c11b | Metal4 | 13.500 | 0 | 14.300 | 1.000 |
| caps_hq_first | mid | Metal4 | 29.000 | 0 | 29.800 | 1.000 |
| caps_hq_first | c13b | Metal4 | 45.900 | 0 | 46.700 | 1.000 |
| caps_hq_first | vss | Metal4 | 5.000 | 0 | 5.800 | 1.000 |
| caps_hq_second | sumb | TopMetal1 | 35.550 | 0 | 37.250 | 1.700 |
| caps_hq_second | c22t | TopMetal1 | 48.250 | 0 | 49.950 | 1.700 |
| caps_hq_second | c21t | TopMetal1 | 60.950 | 0 | 62.650 | 1.700 |
| caps_hq_second | out | Metal4 | 5.000 | 0 | 5.800 | 1.000 |
| caps_hq_second | c22b | Metal4 | 54.400 | 0 | 55.200 | 1.000 |
| caps_hq_second | c21b | Metal4 | 71.300 | 0 | 72.100 | 1.000 |
| caps_hq_second | in | Metal4 | 106.600 | 0 | 107.400 | 1.000 |
| caps_hq_second | vss | Metal4 | 17.700 | 0 | 18.500 | 1.000 |

Coordinates are in um.

## Checks

Each cell was checked alone with `signoff run --only drc,lvs,pex` on a scratch configuration of kind analog with the three corners. The scratch schematic of each cell holds the cap_hq_* subcircuits of the schematic and nothing else, with the ports `suma mid c11t c11b c13t c13b vss` and `sumb out in c21t c21b c22t c22b vss`.

- DRC: no violation in either cell, in the kit's KLayout deck and its maximal rule set. Density and antenna rules were not run. Every vertex of the flattened GDS is on the 5 nm grid.
- LVS: both match. Magic extracts 25 and 72 cap_cmim (17 and 35 of them dummies with both plates on vss). netgen drops the dummies, merges the plates of each capacitor and compares their areas. signoff reports 8 devices and 7 ports matched in caps_hq_first and 37 devices and 8 ports in caps_hq_second, which are the plates that are not dummies.

The capacitance of each net comes from the extracted netlists of that run. The cell has no substrate tap, so Magic reports the substrate as a net of its own. The total below adds it to vss, as the substrate will be vss in the biquad.

| cell | net | to vss | to substrate | total |
|---|---|---|---|---|
| caps_hq_first | suma | 11.03 fF | 4.51 fF | 15.54 fF |
| caps_hq_first | c11t | 5.80 fF | 1.08 fF | 6.88 fF |
| caps_hq_first | c13t | 5.79 fF | 1.08 fF | 6.87 fF |
| caps_hq_first | mid | 15.30 fF | 10.91 fF | 26.21 fF |
| caps_hq_first | c11b | 3.09 fF | 1.73 fF | 4.82 fF |
| caps_hq_first | c13b | 3.15 fF | 1.76 fF | 4.90 fF |
| caps_hq_second | sumb | 36.76 fF | 18.47 fF | 55.23 fF |
| caps_hq_second | c21t | 5.47 fF | 1.56 fF | 7.03 fF |
| caps_hq_second | c22t | 8.26 fF | 3.39 fF | 11.65 fF |
| caps_hq_second | out | 47.19 fF | 48.48 fF | 95.67 fF |
| caps_hq_second | in | 32.67 fF | 23.84 fF | 56.51 fF |
| caps_hq_second | c21b | 3.63 fF | 2.12 fF | 5.75 fF |
| caps_hq_second | c22b | 6.31 fF | 6.33 fF | 12.64 fF |

About 10 fF of the sumb figure and 2.6 fF of suma come from the Metal4 shields, against the cells drawn without them. Magic also extracts about 1 fF of wiring capacitance across every plate, from its top plate to its bottom plate and outside the device (0.8 to 1.05 fF a plate, for example 25.24 fF from out to sumb over 24 plates and 0.88 fF from c11b to c11t), so it scales with the plate count and leaves the ratios nearly as drawn. The largest coupling between a virtual-ground-side net and a driven net of another capacitor is 0.39 fF (sumb to c21b).
