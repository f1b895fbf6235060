# High-Q biquad layout

The high-Q biquad is the drawn block of the filter. `make layout` runs layout/biquad_hq.tcl in Magic, which draws the two OTAs (layout/ota.tcl), the two capacitor arrays (layout/capacitors.tcl) and the switch row (layout/switches.tcl) from the kit's generators, places them and wires them. layout/extblock.py then adds the EXTBlock layer over the rppd resistors, which Magic's GDS output leaves out. The GDS and the .mag files go to build/layout and are not committed. `klayout -zz -r scripts/layout_picture.py -rd gds=build/layout/biquad_hq.gds -rd png=doc/plots/biquad_hq_layout.png` draws the picture in doc/plots.

![layout](../plots/biquad_hq_layout.png)

## Floorplan

| part | cell | place |
|---|---|---|
| ota4 (xa) | ota_core | bottom left |
| ota5 (xb) | ota_core | bottom right, 6 um from ota4 |
| switch row | drawn in the top cell | across the block above the OTAs |
| c10, c11, c13 | caps_hq_first | above ota4 |
| c20 to c23 | caps_hq_second | above ota5 |
| vss and vdd straps | Metal4 | up the left edge |

The block is about 286 um square (81,724 um2 in the LVS report). Each OTA is 131.5 by 139.2 um, and most of it is the 4.5 pF compensation capacitor and the bias capacitors beside the transistors.

## Switch row

The sixteen transmission gates stand in one row, the eight of c11 and c13 under the first array and the eight of c21 and c22 under the second. Each gate's NMOS sits below its PMOS, and the two share their two Metal2 source-drain stripes, which cross a band of horizontal Metal3 signal tracks between the two device rows. Each stripe drops a Via2 on the track of its own net. The NMOS gates reach down to a four-line clock bus (p1, p2, p1d, p2d) and the PMOS gates up to a second one (p1b, p2b, p1db, p2db), so no clock line enters the signal band. The vss rail with its substrate ties runs along the bottom of the row and the vdd rail with its well ties along the top.

The signal tracks are ordered from the bottom as vss, the driven nets (out, in, mid, vref and the four bottom-plate nets), vss, the virtual-ground side (vgnd and the four top-plate nets), vss, and the two summing nodes, vss. The vss tracks run the whole row and shield the groups from each other. Every other track is cut to the span of its own connections, because full-length tracks gave each top-plate net about 80 fF of wiring against the 20 fF that it has now.

Pins of the OTAs and the arrays reach their tracks on Metal4 drops. A drop from an array's TopMetal1 pin turns down to Metal4 below the array's edge, clear of the plates' Metal5. The script records every drop and stops if two of different nets would touch.

## Checks

| check | result | run |
|---|---|---|
| DRC, the kit's KLayout deck | 0 errors | `signoff run signoff/biquad_hq.toml --only drc,lvs,pex` |
| LVS, Magic and netgen | match | same run |
| own LU.b check | 0 violations | `make own-rules` |
| own wide-metal spacing checks | 0 violations | `make own-rules` |

The OTA draws its compensation capacitor as four 27.5 um plates, because the generator stops at 30 um, while the schematic keeps one 55 um plate. LVS merges the four and matches them by area. The note on the loop testbench's operating point says why the schematic keeps one plate.

Nets that the schematic names keep their names in the extracted netlist, so benches probe and set them as before (xs3.suma, xs3.sumb). The OTAs' inner nets are ports of ota_core and come out as a_fold1, b_fold1 and so on.

## Wiring capacitance

Extracted capacitance of each net, summed over every capacitor that touches it, from build/signoff/biquad_hq/netlists/biquad_hq.spice (the extraction of `signoff run signoff/biquad_hq.toml --only drc,lvs,pex`):

| net | fF | net | fF |
|---|---|---|---|
| suma | 87.5 | sumb | 158.7 |
| mid | 153.8 | out | 269.2 |
| in | 147.4 | vgnd | 131.5 |
| c11t, c13t | 20.0, 21.8 | c21t, c22t | 27.9, 36.9 |
| c11b, c13b | 21.8, 22.2 | c21b, c22b | 30.8, 38.8 |
| fold1, fold2 (each OTA) | 92.0, 73.9 | tail (each OTA) | 98.9 |

The schematic's wire estimates were 5 fF on each summing node, 10 fF on mid and out and 3 fF on each top-plate net, plus 2 fF on each switch terminal. The OTA's own estimates (4 fF on each folding node) are now the drawn cell's extracted values, for the three OTAs of the other stages that are not drawn yet.

## Not done

- The loop testbench still cuts its networks from the schematic of the high-Q biquad, which has no wiring of its own now, so the loop rows of ota4 and ota5 see the drawn OTA's inner wiring (through the OTA's wire estimates) but not the 150 to 270 fF on mid, out and the summing nodes.
- The density and antenna rules were not run (signoff runs density only on a finished tile and no antenna rules).
- The summing-node drop of each OTA climbs its left edge on Metal4 for about 70 um (see the note on the OTA layout).
