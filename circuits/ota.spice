* Folded-cascode OTA with its wire estimates, for the blocks not yet drawn (devices in ota_core)

.subckt ota inp inn out ib vdd vss
xcore inp inn out ib vdd vss fold1 fold2 d1 d2 tail mir m1 m2 ncc sense sense1 sense2 catch1 catch2 ota_core

* wire estimates
cwf1 fold1 vss 4f
cwf2 fold2 vss 4f
cwd1 d1 vss 3f
cwd2 d2 vss 3f
cwt tail vss 4f
cwm mir vss 3f
cwm1 m1 vss 2f
cwm2 m2 vss 2f
cwo out vss 5f
cwc ncc vss 5f
cws sense vss 2f
cws1 sense1 vss 2f
cws2 sense2 vss 2f
cwq1 catch1 vss 2f
cwq2 catch2 vss 2f
.ends
