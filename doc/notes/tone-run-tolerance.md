# Tone-run tolerance

The passband and stopband benches simulate the whole filter for 550 and 402 us. The test logic's XSPICE devices make ngspice cut trtol to 1 unless `xtrtol` is given, and with trtol 7 and the default RELTOL of 1e-3 a whole run took 17 to 25 minutes instead of hours. Those settings failed once the buffers and the prefilter had been mended, though. Two of the four runs stopped with "Timestep too small" about 20 ns after a clock edge, where the delayed phases switch: the passband run at tt at 345 us, and the stopband run at ss_cold at 2.02 us. A short copy of the ss_cold run to 4 us reproduced the stop in 14 s, and we tried options on it:

| options added to xtrtol=7 reltol=1e-3 | short ss_cold run |
|---|---|
| none | stops at 2.024 us |
| itl4=100 | stops at 2.024 us |
| gmin=1e-11 | stops at 2.024 us |
| abstol=1e-10 | stops at 2.524 us |
| rshunt=1e12 | (full passband run at tt) stops at 146 us |
| maxord=1 | runs through |
| reltol=5e-4 instead | runs through, but the full passband run stops at 254 us |
| xtrtol=3 instead | runs through |

The stop depends on the truncation-error control and not on Newton's iteration limit or on leakage paths. With trtol 3 every full run finished, so the tone benches now set `.option xtrtol=3 reltol=1e-3`.

## Against RELTOL 1e-4

`make tone-reltol` runs the same benches at RELTOL 1e-4 with trtol 7 (`passband_reltol`, `stopband_reltol`). Both sets were run on the OTA before the catch for its folding branches (commit 4d79430), on the schematic, each run one thread with other runs beside it on the machine.

| bench | corner | figure | reltol 1e-3, trtol 3 | reltol 1e-4, trtol 7 | difference | run time, 1e-3 | run time, 1e-4 |
|---|---|---|---|---|---|---|---|
| passband | tt | gain_5k_error_db | -0.0079 dB | -0.0088 dB | 0.0009 dB | 30 min | 47 min |
| passband | tt | power_mw | 0.6328 mW | 0.6328 mW | 0.00001 mW | | |
| stopband | tt | atten_60k_db | 56.857 dB | 56.843 dB | 0.014 dB | 18 min | 32 min |
| stopband | ss_cold | atten_60k_db | 56.853 dB | 57.162 dB | 0.31 dB | 21 min | 26 min |
| stopband | ff_hot | atten_60k_db | 56.611 dB | 56.730 dB | 0.12 dB | 19 min | 27 min |

Every figure agrees within 0.02 dB at 5 kHz and 0.5 dB at 60 kHz, so CI runs the faster tolerance. With trtol 7 and RELTOL 1e-3 the runs that finished read 56.917 dB at tt and 56.906 dB at ff_hot. The windows are the full 350-cycle records, nothing is shortened.

## With the raised onset and the shorter windows

The comparison was run again on the present benches (raised onset, pivot threshold 1e-5, passband window from cycle 150 and stopband window of six periods from cycle 200), with the catch in every OTA, on the schematic. `make tone-reltol` now sets trtol 7 with RELTOL 1e-4 in its own decks, since the shared tail of the tone benches sets trtol 3. The passband run at RELTOL 1e-4 was 400.5 us long, and its figure is read from cycle 150 as CI reads it. Eight runs shared the machine's eight cores.

| bench | corner | figure | reltol 1e-3, trtol 3 | reltol 1e-4, trtol 7 | difference | run time, 1e-3 | run time, 1e-4 |
|---|---|---|---|---|---|---|---|
| passband | tt | gain_5k_error_db | -0.0077 dB | -0.0088 dB | 0.0012 dB | 27 min (400.5 us) | 48 min (400.5 us) |
| passband | tt | power_mw | 0.8426 mW | 0.8427 mW | 0.00002 mW | | |
| stopband | tt | atten_60k_db | 56.769 dB | 56.846 dB | 0.08 dB | 22 min | 37 min |
| stopband | ss_cold | atten_60k_db | 57.206 dB | 57.080 dB | 0.13 dB | 19 min | 35 min |
| stopband | ff_hot | atten_60k_db | 56.695 dB | 56.646 dB | 0.05 dB | 22 min | 35 min |

Every figure still agrees within 0.02 dB at 5 kHz and 0.5 dB at 60 kHz, so CI keeps the faster tolerance.
