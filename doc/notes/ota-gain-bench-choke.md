# Loading of the OTA gain testbench

The first gain testbench closed the DC loop through a 1 MH choke and read the gain at 1 Hz. There the choke is only 6 MOhm, which loads an output of about 15 MOhm and read the gain 7 dB low. The choke is now 1 GH and the gain is read at 10 Hz, where the choke is 60 GOhm and the output pole (about 3.5 kHz with the 3 pF load) is still far away.
