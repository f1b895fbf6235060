# Mirror ratios and finger width

The first OTA cut drew its tail as four 6 um fingers against a single 2 um reference finger, and the tail carried 16 times the reference current instead of 12. The kit's LV devices show a strong narrow-width effect, so a ratio built from unequal finger widths is wrong by tens of percent. The tail then took more current than both folding sources together, and the operating point settled with one folding node collapsed. Every mirror in the amplifiers and the bias cell is now built from identical fingers (W=4 um, L=4 um for the NMOS tail family and W=12 um, L=0.8 um for the PMOS family), and a ratio is a finger count.
