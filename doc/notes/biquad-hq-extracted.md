# High-Q biquad: schematic against extracted

Since the high-Q biquad is drawn, every whole-circuit testbench simulates its extracted netlist (the `layout` and `extracted` keys of its cell in signoff/filter.toml). Each run's post script prints "biquad_hq netlist: extracted" in its log, read from the comment that the sign-off writes above the subcircuit in the run's cells.spice. The schematic figures below come from the CI run of commit ad51dad, before the block was drawn. The extracted ones come from the CI run of commit 31d9945 on a clean clone, which also carried the drawn OTA's wiring as wire estimates of ota1 to ota3, so the first three OTAs' figures moved too.

## Loads

| net | schematic estimate | extracted |
|---|---|---|
| suma (ota4 summing node) | 5 fF | 87.5 fF |
| sumb (ota5 summing node) | 5 fF | 158.7 fF |
| mid (ota4 output) | 10 fF | 153.8 fF |
| out (ota5 output, before the 1 pF of the ADC) | 10 fF | 269.2 fF |
| fold1, fold2 in each OTA | 4 fF each | 92.0, 73.9 fF |

The extracted figure of a net sums every capacitor of the extraction that touches it (see the note on the biquad layout). Most of the summing nodes' share is the OTA's own input wiring (45.7 fF) and the tops of the array plates. The summing nodes' capacitance does not enter the transfer function of a stray-insensitive stage, but it lowers each OTA's feedback factor, so it slows the settling.

## Settling

Worst settling time to 0.1% of the largest phase step, extracted netlist, from `signoff run signoff/biquad_hq.toml` (hq_settle) and the settle rows of `signoff run signoff/filter.toml`, both in the CI run of commit 31d9945:

| corner | hq_settle | settle_ota4 | settle_ota5 |
|---|---|---|---|
| tt, -40 C | 131.9 ns | 131.7 ns (see below) | 104.0 ns (see below) |
| tt, 95 C | 215.9 ns | 201.0 ns | 215.8 ns |
| ss_cold, -40 C | 142.6 ns | 116.8 ns | 142.7 ns |
| ss_cold, 95 C | 220.9 ns | 184.1 ns | 221.2 ns |
| ff_hot, -40 C | 114.9 ns | 115.0 ns | 114.8 ns |
| ff_hot, 95 C | 210.5 ns | 199.2 ns | 210.5 ns |

On the schematic the worst were 201.5 ns for ota4 (ff_hot, 95 C) and 213.2 ns for ota5 (ss_cold, 95 C). The drawn block costs ota5 about 8 ns at its worst corner and leaves ota4's worst unchanged, against a limit of 400 ns. hq_settle and settle_ota5 agree within 0.3 ns where both ran, as they should, because they are the same circuit.

The settle run at tt and -40 C found no operating point in that CI run (see the note on the whole-circuit operating point). The settle testbench now shunts at 100 GOhm, and its figures at tt and -40 C in the table come from `signoff sim signoff/filter.toml settle --corner tt --at temp=-40` on that deck. The biquad's own testbench kept 1 TOhm and found its operating point there, which is why hq_settle and settle_ota5 differ at that corner only.

## 5 kHz gain and attenuation

| row | schematic (ad51dad) | extracted (31d9945) |
|---|---|---|
| tran_gain_5k, tt | -0.0077 dB | -0.0008 dB |
| power, tt | 0.843 mW | 0.843 mW |
| tran_atten_60k, tt / ss_cold / ff_hot | 56.77 / 57.21 / 56.69 dB | 56.91 / 57.05 / 56.71 dB |
| offset_systematic, worst | -1.00 mV (ff_hot) | +0.65 mV (ss_cold) |

The 5 kHz gain moved by 0.007 dB against its 0.3 dB window. The capacitor ratios are drawn as in the schematic, so the change is what the extra wiring and the drawn OTAs' inner capacitance do to the settled charge, plus the new wire estimates of ota1 to ota3. Each log of those runs shows "biquad_hq netlist: extracted".
