# Tone-run length

With the catch in every OTA the passband run (550 us) and the stopband run at tt (402 us) took 39 and 45 minutes of one core in CI, and CI took 55 minutes. A raised tone onset brings the runs down to 350.5 and 302 us, read from cycle 150 and 200, and a lower pivot threshold takes out the slow factoring that the catch brought into some runs.

## Raised onset

A tone that starts abruptly at t = 0 rings the high-Q pole, which forgets by a factor e every 48 cycles, so the window opened at cycle 350. The tone sources now rise with a raised cosine over the first 100 us. The table gives the residual of vout around a fitted 60 kHz tone and offset, sampled at the phase-2 ends, for the stopband run at ss_cold (schematic, 402 us runs).

| span | abrupt start, peak | raised onset, peak |
|---|---|---|
| 25 to 50 us | 33.1 mV | 1.30 mV |
| 100 to 125 us | 3.55 mV | 0.38 mV |
| 200 to 225 us | 0.48 mV | 0.068 mV |
| 300 to 325 us | 0.057 mV | 0.055 mV |

From cycle 200 on, the raised-onset residual is down at the floor that both runs keep to the end (30 to 60 uV). That floor still moves a three-period window at 60 kHz by up to 0.5 dB from one start to the next, so the stopband window now holds six periods (100 us). The passband window stays one period at 5 kHz.

## Pivot threshold

A 30 us copy of the stopband run at tt was profiled with `rusage all`. With the default pivot threshold (pivrel 1e-3) it took 168 s, 60 s of it factoring the matrix. With pivrel 1e-5 it took 94 s with 7,708 accepted time points against 7,709 and 43,053 Newton iterations against 45,298, and factoring took 8 s. The same copy without the catch devices took 88 s. The slow factoring did not show in every run: the 402 us stopband runs at ss_cold and ff_hot took about the same time with both thresholds (1,122 and 1,156 s, 1,363 and 1,404 s), while the run at tt took 1,372 s with 1e-5 and more than 35 minutes with 1e-3 (stopped there). The 550 us passband run at tt took 1,981 s with either threshold. These times are wall-clock seconds of one thread each, with eight runs sharing the machine's eight cores. The tone benches set pivrel 1e-5.

## Figures against the 350-cycle runs

Each figure below is from the schematic. The reference is the CI run of commit 367eeb4 (abrupt start, window of three periods at 60 kHz or one at 5 kHz from cycle 350, default pivot threshold). The raised-onset runs were 402 and 550 us long, and each window is cut from them, so a shorter run of the same deck reads the same value at cycle 200.

| figure | corner | 350-cycle run | raised onset, from 150 | from 175 | from 200 | from 250 | from 300 |
|---|---|---|---|---|---|---|---|
| atten_60k_db | tt | 56.75 | 56.65 | 56.60 | 56.77 | 56.96 | 56.78 |
| atten_60k_db | ss_cold | 57.25 | 57.03 | 57.13 | 57.21 | 57.30 | 57.14 |
| atten_60k_db | ff_hot | 56.69 | 57.11 | 56.67 | 56.69 | 56.70 | 56.77 |
| gain_5k_error_db | tt | -0.0080 | -0.0077 | -0.0082 | -0.0078 | -0.0078 | -0.0080 |

All of these raised-onset runs set pivrel 1e-5. The stopband figures are six-period windows and the passband figures one-period windows. From cycle 150 the stopband figures still stray by up to 0.42 dB, and from cycle 200 every stopband figure lies within 0.05 dB of the 350-cycle run. The passband figure lies within 0.0005 dB of it from cycle 150 on. The bounds that the tolerance comparison uses are 0.5 and 0.02 dB. An abrupt start read from cycle 200 over six periods gives 56.44, 56.71 and 56.30 dB at tt, ss_cold and ff_hot, so the raised onset, not the longer window, makes the early reading good.

The passband reads its 200 us window from cycle 150 (run of 350.5 us), and the stopband its 100 us window from cycle 200 (302 us). Run at those lengths (eight runs on the machine at once), the stopband took 1,298 s at tt, 1,116 s at ss_cold and 1,319 s at ff_hot and read 56.77, 57.21 and 56.69 dB, the same as the windows cut from the longer runs. A passband run of 400.5 us took 1,625 s.
