# Own rule checks

Two groups of rules of the SG13G2 Layout Rules (Rev. 0.4) are checked by decks of our own, which measure them as the rules state them. `layout/rules/lu_b.drc` checks LU.b (section 7.2.2) and `layout/rules/wide_metal.drc` checks the wide-metal spacing rules M1.e, M1.f (section 5.16), Mn.e, Mn.f (section 5.17) and TM2.bR (section 5.25). Both are KLayout DRC decks that read the whole layout flat from the top cell and write a report database of their own. `layout/rules/own_rules.tcl` runs both on a GDS and prints the results, and `make own-rules` runs it on the drawn high-Q biquad (`build/layout/biquad_hq.gds`, top cell `biquad_hq`).

```
tclsh layout/rules/own_rules.tcl ?-reports DIR? GDS TOPCELL
klayout -b -r layout/rules/lu_b.drc -rd input=GDS -rd topcell=CELL -rd report=FILE
```

Only the drawing datatype 0 of each layer is read.

## LU.b

Every part of the N+ area outside NWell must lie within 20 um of a substrate tie. The layers are derived as follows.

| derived layer | made from |
|---|---|
| N+ area | Activ (1/0) not in NWell (31/0), not under pSD (14/0), not under GatPoly (5/0) |
| substrate tie | Activ under pSD, not in NWell, not under GatPoly |

The kit's deck flags only an N+ shape that no grown tie region touches at all. Ours asks that every point of the N+ area is within reach, so an active that runs from 10 um to 30 um away from a tie is reported at its far end. The distance is Euclidean. The tie region is grown by a disc of 20 um (its Minkowski sum with a polygon drawn around the circle), and whatever N+ area is left outside is a violation. For each piece left outside, the deck finds the farthest point by bisection on the disc radius to 1 nm, which also finds a farthest point that lies between two ties or in the middle of a tie ring. The report gives that point, its distance and the box of the uncovered piece:

```
LU.b: N+ area at (1226.000, 5.000) lies 25.000 um from the nearest substrate tie, uncovered part from (1221.000, 0.000) to (1231.000, 10.000)
```

A layout with N+ area and no tie at all is reported with the box of each N+ piece instead.

The disc polygon touches the circle on the axes, so distances along x and y are exact to the grid. Its corners lie up to 2 nm outside the circle, so a point on a diagonal can pass up to 2 nm beyond 20 um. Slivers that fit within one grid square are rounding left by the boolean and are taken as covered. N+ corners at exactly 20 um in seven directions between the axes and the diagonal all passed. The Minkowski sum of a 100 um tie ring with its hole took 0.9 s at a radius of 20 um and 2.4 s at 48 um, so the ties are cut into convex pieces first, which gives the same region about fifteen times faster.

## Wide-metal spacing

| rule | layers | line wider than | least space | parallel run above |
|---|---|---|---|---|
| M1.e | Metal1 (8/0) | 0.30 um | 0.22 um | 1.0 um |
| Mn.e | Metal2 to Metal5 (10/0, 30/0, 50/0, 67/0) | 0.39 um | 0.24 um | 1.0 um |
| M1.f, Mn.f | Metal1 to Metal5 | 10.0 um | 0.60 um | 10.0 um |
| TM2.bR | TopMetal2 (134/0) | 5.0 um | 5.0 um | 50.0 um |

The wide part of a metal is its opening by half the width threshold (shrunk, then grown back), so a line of exactly the threshold width is not wide. Only the real edges of the wide part are checked, against every edge of the same metal, notches of one polygon included. A wide pad of 0.6 um on a narrow line is therefore no wide run of 1 um, even where the narrow line continues flush with the pad's side. Every gap under the least space is collected, gaps of one direction are merged where they touch, and a merged gap is a violation when its length along the lines exceeds the run. A neighbour with a jog toward the wide line thus counts with its whole run (0.6 um at 0.20 um and 0.6 um at 0.21 um make one run of 1.2 um), and two wide lines facing each other give one violation, not two. The report gives the centre of the merged gap, the least space in it and its run:

```
M1.e: space 0.200 um at (2.500, 0.600) beside a Metal1 line wider than 0.30 um over a run of 5.000 um
```

## Results and exit status

`own_rules.tcl` prints every violation, then one count for each rule group. The reports are written to DIR, or beside the GDS, as `NAME.lu_b.lyrdb` and `NAME.wide_metal.lyrdb`, and can be opened in KLayout's marker browser.

| line | rules counted |
|---|---|
| `own_rules.lu_b_violations` | LU.b |
| `own_rules.m1_e_violations` | M1.e |
| `own_rules.mn_e_violations` | M2.e to M5.e |
| `own_rules.m1_f_violations` | M1.f |
| `own_rules.mn_f_violations` | M2.f to M5.f |
| `own_rules.tm2_br_violations` | TM2.bR |

| exit status | meaning |
|---|---|
| 0 | both decks ran, no violation |
| 1 | both decks ran, at least one violation |
| 2 | a check could not run: no readable GDS, not a GDSII stream, klayout not on PATH, a deck failed (a missing top cell, for example), no report, or a report that does not read as expected |

On exit status 2 no counts are printed. The driver removes old reports before each run and reads the report's XML strictly. It refuses a report of the other deck, a report for another top cell, missing or extra rule categories, an item with an unknown message form, and any XML beyond plain elements and the five predefined entities.

## What is not checked

- A substrate tie is any Activ under pSD outside NWell. Whether it has contacts and is connected to vss is not checked, and neither is LU.a (P+ in NWell to an NWell tie).
- TM2.bR is not to be checked within inductor regions (IND). Our check ignores IND and would flag a gap there. The block contains no inductor.
- Lines at 45 degrees are judged edge by edge, with the shorter edge of a pair as the run. The bent-line rules M1.g, M1.i, Mn.g and Mn.i are not checked.
- Pin and fill datatypes are not read.
- An empty top cell, or one without the checked layers, gives zero counts.

## Tests

`tests/layout/own_rules.test` writes its layouts at run time with the GDS writer in `tests/layout/gds.tcl` and runs the driver on them. LU.b is tested at 19.9, 20.0 and 20.1 um along an axis and at 19.9 and 20.1 um on a diagonal, from 10 to 30 um off a tie, between two ties, inside tie rings, with a tie under poly, in NWell and abutted to the N+ active, and with ties placed in a subcell. Every wide-metal rule on every layer is tested with a space 1 nm under and exactly at the limit, a width 1 nm over, exactly at and 1 nm under the threshold, and a run 1 nm over, exactly at and 1 nm under the threshold. Further cases cover the shapes above, lines on different metals, a vertical pair, a line in a placed cell and lines drawn as abutting rectangles. The broken inputs are a missing file, a folder, an empty file, a text file, a GDS cut short, a file without read permission, a wrong top cell, no arguments, no klayout, a klayout that fails or writes no report, and five bad reports.

| run | tests | passed | skipped | failed |
|---|---|---|---|---|
| `tclsh tests/layout/own_rules.test` as root | 137 | 136 | 1 (read permission, root reads anyway) | 0 |
| the same as an unprivileged user, HOME an empty folder | 137 | 137 | 0 | 0 |

The suite took about 45 s, most of it the 3 s start of each klayout run. It also passed with HOME unset and with HOME empty. Four faults put into copies of the decks each made the suite fail: a square instead of a round reach, no gate subtraction, a run of exactly the threshold counted, and a line of exactly the threshold width counted as wide. `make own-rules` stops with exit status 2 until the block's GDS exists.

## On the drawn block

`make own-rules` on the high-Q biquad (`build/layout/biquad_hq.gds`) reports no violation of either group, in about 5 s. The planted layout fault of the sign-off configuration (tests/faults/switch_row_ties.patch) leaves the switch row's substrate ties out. Applied by hand to a copy, it made `make own-rules` report 32 LU.b violations, the farthest N+ point of the switch row 69.3 um from the nearest tie, and exit 1.
