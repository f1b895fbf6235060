* Folded-cascode OTA with its wire estimates, for the blocks not yet drawn (devices in ota_core)

.subckt ota inp inn out ib vdd vss
xcore inp inn out ib vdd vss fold1 fold2 d1 d2 tail mir m1 m2 ncc sense sense1 sense2 catch1 catch2 ota_core

* wire estimates
* Each is the wiring capacitance of the net in the drawn OTA (layout/ota.tcl), summed over
* every extracted capacitor that touches it and put to vss.
cwi inn vss 46f
cwp inp vss 38f
cwo out vss 69f
cwf1 fold1 vss 92f
cwf2 fold2 vss 74f
cwd1 d1 vss 46f
cwd2 d2 vss 35f
cwt tail vss 99f
cwm mir vss 89f
cwm1 m1 vss 24f
cwm2 m2 vss 19f
cwc ncc vss 30f
cws sense vss 12f
cws1 sense1 vss 15f
cws2 sense2 vss 11f
cwq1 catch1 vss 28f
cwq2 catch2 vss 28f
.ends
