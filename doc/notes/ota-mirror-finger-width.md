# Mirror ratios and finger width

The first OTA cut drew its tail as four 6 um fingers against a single 2 um reference finger, and the tail carried 16 times the reference current instead of 12. The kit's LV devices show a strong narrow-width effect, so a ratio built from unequal finger widths is wrong by tens of percent. The tail then took more current than both folding sources together, and the operating point settled with one folding node collapsed. Every mirror in the amplifiers and the bias cell is now built from identical fingers, and a ratio is a finger count.

| family | finger | used in |
|---|---|---|
| NMOS tail | W=4 um, L=4 um | OTA tail and its reference, bias cell |
| PMOS sources | W=10 um, L=0.8 um | OTA bias input, folding sources, bias legs |
| PMOS cascode | W=10 um, L=1 um | OTA cascodes and their replica |
| NMOS cascode | W=10 um, L=2 um | OTA cascodes and their replica |
| input cascode | W=5 um, L=0.5 um | OTA input cascodes and their replica |

The PMOS source finger was 12 um wide until the folding sources grew to 14 units, which at 12 um would exceed the 120 um2 that the offset budget allows.
