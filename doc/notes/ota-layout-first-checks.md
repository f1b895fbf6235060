# OTA layout: first DRC and LVS failures

The first cut of the OTA core layout failed four checks. Each is fixed in layout/ota.tcl or layout/extblock.py.

| Rule | Cause | Fix |
|---|---|---|
| M1.b (0.18 um) | With separate gate contacts, the 0.2 um fingers of xmi1 to xmi4 and xmd1, xmd2 have their Metal1 gate pads 0.15 um apart. | Fingers shorter than 0.3 um use the generator's own gate bar (conn_gates 1). All of them share one gate per instance. |
| M2.d (0.144 um2) | The Via1 and Via2 stacks that join each row's tie to its Metal3 track had 0.3 um square Metal2 pads. | The stacks are 0.6 um long. |
| NW.e (0.24 um) | The n-tap under the vdd rail came within 0.2 um of the n-well edge. | The tap is inset 0.5 um. |
| LVS, then EXTB.b (0.31 um) | Magic writes no EXTBlock over rppd, so LVS found no resistors. Blocks added per segment then stood 0.14 um apart. | layout/extblock.py adds EXTBlock in the top cell and merges blocks closer than 0.32 um. |
