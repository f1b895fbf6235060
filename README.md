# impmonitorfilter

impmonitorfilter is a fifth-order elliptic switched-capacitor low-pass filter on IHP SG13G2 for the
average-power monitor channel of an optical-link transceiver. It takes the photocurrent-sense
voltage (0.35 to 0.75 V about 0.55 V), removes the residual data spectrum and hands a 25 kHz band
to the monitor ADC. It is clocked at 1 MHz and runs from 1.08 to 1.32 V over -40 to 95 C. Every
block is hand-written SPICE on the kit's sg13_lv devices, rppd resistors and cap_cmim capacitors,
and the test register is synthesisable SystemVerilog. The high-Q biquad, the core of the filter,
is drawn in Magic from the kit's device generators, and every whole-circuit run simulates its
extracted netlist.

```
 vin --[prefilter]--[inbuf]--[first-order]--[low-Q biquad]--[high-Q biquad]-- vout (monitor ADC)
        rppd, cmim    unity      ota1         ota2, ota3       ota4, ota5
        pole 200 kHz  gain       zero 1 MHz   zeros 73.5 kHz   zeros 48.1 kHz
                       |            |            |    |           |    |
                       +------------+------------+----+-----------+----+
                                    | analog mux, idle ties to vref
 sclk sdi sle rst_n --[test_ctrl]--> sel, test_en --> [testbuf] --> test_out (pin)
 clk --[clockgen]--> p1 p1b p2 p2b p1d p1db p2d p2db (every switch)
 ibias --[bias]--> 2 uA into each of the five OTAs and both buffers
```

The output is inverted about vref, because each of the three stages inverts
(vout - vref = -H(z) (vin - vref)).

## Results

The whole-circuit rows (tran_gain_5k, power, tran_atten_60k, the settle rows and offset_systematic) simulate the extracted netlist of the drawn high-Q biquad, with every other block from its schematic. Every other row is from the schematic. The figures come from `signoff run signoff/filter.toml` as `.ci/run` made it on a clean clone of commit 31d9945, at tt, ss_cold and ff_hot, each at -40 and 95 C where the row asks for both, and the table gives the worst value over those runs. In that run the settle testbench at tt and -40 C found no operating point, so CI ended 345 passed, 1 failed. The settle testbench's node shunt was then changed (see the note on the whole-circuit operating point), and `signoff sim signoff/filter.toml settle --corner tt --at temp=-40` on the changed deck measured that corner (ota1 to ota5: 126.5, 107.9, 108.3, 131.7 and 104.0 ns), which the settle rows below include. CI was not rerun after that change. The whole CI run took about 60 minutes on the 8 cores of our machine, the analog configuration of the drawn biquad 16 minutes of it. Every other failure of that run is a row of `signoff/pending` (the model, logic and flow rows are not built yet).

| row | limit | worst | margin | where | bench |
|---|---|---|---|---|---|
| tran_gain_5k | within 0.3 dB | -0.0008 dB | 0.30 dB | tt | passband, whole circuit, extracted biquad |
| power | at most 1.1 mW | 0.843 mW | 0.26 mW | tt, test path on | passband, whole circuit, extracted biquad |
| tran_atten_60k | at least 45 dB | 56.71 dB | 11.7 dB | ff_hot | stopband, whole circuit, extracted biquad |
| settle_ota1 | at most 400 ns | 194.0 ns | 206 ns | ff_hot, 95 C | settle, whole circuit, extracted biquad |
| settle_ota2 | at most 400 ns | 179.9 ns | 220 ns | tt, 95 C | settle, whole circuit, extracted biquad |
| settle_ota3 | at most 400 ns | 192.3 ns | 208 ns | tt, 95 C | settle, whole circuit, extracted biquad |
| settle_ota4 | at most 400 ns | 201.0 ns | 199 ns | tt, 95 C | settle, whole circuit, extracted biquad |
| settle_ota5 | at most 400 ns | 221.2 ns | 179 ns | ss_cold, 95 C | settle, whole circuit, extracted biquad |
| pm_ota1 | at least 60 deg | 63.6 deg | 3.6 deg | ff_hot, -40 C | loop, loads as built |
| pm_ota2 | at least 60 deg | 67.0 deg | 7.0 deg | ff_hot, -40 C | loop, loads as built |
| pm_ota3 | at least 60 deg | 66.2 deg | 6.2 deg | ff_hot, -40 C | loop, loads as built |
| pm_ota4 | at least 60 deg | 69.1 deg | 9.1 deg | ff_hot, -40 C | loop, loads as built |
| pm_ota5 | at least 60 deg | 66.8 deg | 6.8 deg | ff_hot, -40 C | loop, loads as built |
| settle_buffer_rise | at most 400 ns | 256.8 ns | 143 ns | ss_cold, -40 C | testbuf, through the mux |
| settle_buffer_fall | at most 400 ns | 135.6 ns | 264 ns | ss_cold, 95 C | testbuf, through the mux |
| pm_buffer_low, mid, high | at least 60 deg | 64.7 deg (mid) | 4.7 deg | ss_cold, -40 C | testbuf, through the mux |
| pm_inbuf_low, mid, high | at least 60 deg | 69.8 deg (high) | 9.8 deg | ff_hot, -40 C | inbuf, first-order section as load |
| model, step, logic and flow rows | | not built yet (pending) | | | |

The phase margins are about 2 degrees lower than before the biquad was drawn, because the OTA's
wire estimates are now the drawn cell's extracted wiring (4 fF on each folding node became 92 and
74 fF). The note on the high-Q biquad against its schematic compares the figures in detail.

The project holds some figures to budgets of the plan as rows of its own, outside the locked
limits:

| row | limit | worst | margin | where | bench |
|---|---|---|---|---|---|
| offset_ota1 to offset_ota5 | sigma at most 1.1 mV | 0.573 mV (ota2) | 0.53 mV | tt, 95 C | offset, 30 samples |
| offset_inbuf | sigma at most 1.1 mV | 0.476 mV | 0.62 mV | tt, -40 C | offset, 30 samples |
| offset_amplifiers | within 12 mV at 3 sigma | -7.24 mV | 4.8 mV | ff_hot, 95 C | offset, 30 samples |
| offset_systematic | within 4 mV | +0.65 mV | 3.3 mV | ss_cold | stopband, whole circuit, extracted biquad |
| inbuf_follow_error | within 1.2 mV | -0.36 mV | 0.84 mV | ff_hot, 95 C | inbuf_follow, 0.35 to 0.75 V |
| inbuf_gain_error | within 0.03 dB | -0.0095 dB | 0.020 dB | ff_hot, 95 C | inbuf_follow |
| testbuf_follow_error | within 2 mV | -1.16 mV | 0.84 mV | ss_cold, 95 C | testbuf_follow, into the pin load |

Outside CI, `make crossings` runs each block's shortest bench at the crossings of the ranges
that the three corners leave out (`doc/crossings.md`), `make powerup` ramps the supply from zero
with the clock running, and `make tone-reltol` compares the tone runs at a tighter tolerance
(see the note on the tone-run tolerance). The OTA's DC gain falls under the plan's 66 dB at one
crossing, which stands in `signoff/pending`.

![passband](doc/plots/passband_tt.png)

The plot shows vin and vout of the passband run at tt over its judged window (schematic, whole
circuit, test path on). vout is inverted about vref.

The total capacitance of the built assignment against the search's minimum, from `design/report.txt`
(unit 99.7 fF):

| assignment | order | pairing | units | against the minimum |
|---|---|---|---|---|
| built: highest-Q pair last, with its nearest zeros | fo lq hq | lq with 73.5 kHz, hq with 48.1 kHz | 92.13 | +15.6% |
| best under the reference's Section IV rule | fo lq hq | lq with 48.1 kHz, hq with 73.5 kHz | 83.13 | +4.3% |
| unconstrained minimum | lq hq fo | lq with 48.1 kHz, hq with 73.5 kHz | 79.70 | 0 |

The specification puts the zeros nearest the highest-Q poles in the last section with them, and
that is what is built. The reference (Nakayama, Ma and Yamamoto, A Method to Minimize Total
Capacitance in Cascade Realization of SC Filters, Section IV) would put those zeros in front.

## Layout

![high-Q biquad](doc/plots/biquad_hq_layout.png)

The high-Q biquad (ota4, ota5, c10 to c23 and their sixteen switches) is drawn by `make layout`
from `layout/biquad_hq.tcl`, about 286 um square. The two OTAs sit at the bottom, the switch row
across the middle, and the two capacitor arrays on top, each in common centroid with a ring of
dummy units. The notes on the biquad layout, the OTA layout and the capacitor arrays describe
it. `signoff run signoff/biquad_hq.toml` checks it (kind analog). In the CI run of commit 31d9945 it gave:

| check | result |
|---|---|
| DRC, the kit's KLayout deck | 0 errors |
| LVS, Magic and netgen | match |
| hq_settle, extracted, every corner at -40 and 95 C | 220.9 ns worst (ss_cold, 95 C) against 400 ns |
| planted fault (switch row without substrate ties) | caught by the own LU.b check |
| verdict | SIGNOFF PASS |

Two of the kit's rules are also measured by scripts of our own on the GDS (`make own-rules`,
`layout/rules/`): LU.b and the wide-metal spacing. Both report no violation on the block. The
simulated netlist is Magic's extraction with the fingers of each device merged and the dummies
dropped (`layout/reduce_netlist.tcl`), every wiring capacitor kept.

## Use

Two commands from a fresh clone. The main job runs the capacitor synthesis and the whole-circuit
passband run at tt, and writes `doc/plots/passband_tt.png` (output against input). The run
takes about 30 minutes of one core (gnuplot draws the plot):

    make passband

The tests (synthesis and measurement unit tests, then the whole sign-off run) are run by:

    make test

`.ci/run` installs the packages that CI needs and calls `make test`. It ends with a line
`N passed, N failed`.

## Tools

| tool | use |
|---|---|
| signoff | the project's sign-off: runs every bench at every corner and judges each locked row. Only its last line SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on the pending list |
| ngspice 45 | every circuit bench |
| Icarus Verilog | the test register inside the whole-circuit benches (d_cosim) |
| tclsh with tcllib | synthesis, measurements, tests |
| Magic 8.3 | draws the high-Q biquad from the kit's generators (`make layout`) |
| KLayout | the own rule checks, the EXTBlock pass and the layout picture (its Python module too) |
| gnuplot | the plot of `make passband` only (`apt-get install gnuplot-nox`) |

## Layout of the repository

| folder | contents |
|---|---|
| circuits/ | one block a file; `capacitors.spice` is generated by `design/synth.tcl` |
| design/ | the filter synthesis and its generated report and capacitor list |
| layout/ | Magic scripts of the high-Q biquad, the own rule decks and the netlist reduction |
| rtl/ | test register and its d_cosim wrapper |
| benches/ | ngspice decks, their post scripts and the measurement library |
| signoff/ | the sign-off configuration, the copy of the locked limits and the pending list |
| tests/ | unit tests; inputs written here in tests/cases |
| doc/ | datasheet, design review, notes on design failures |
