# Simulation cost of the clock generator

## Cause

In ngspice the number of accepted time points is set mostly by how many separate moments per clock edge have nodes switching, and by how long each of those moments lasts. While any node switches, the step stays at some tens of ps. The old generator delayed each phase through eight dlygate4sd3 cells, whose long-channel internal nodes switch one after the other. After each clock edge the step stayed near 20 ps for about 4 ns while the edge travelled down the chain. The enable nodes then decayed towards ground through the 20 ns RC, which also holds the step down because the error tolerance of a node near 0 V is very small. In the standalone deck (1 pF on every output, `tran 20n 3u`, gear, reltol 1e-4, tt) this took 2398 accepted points, about 400 per clock edge, before it stopped at 2.52 us with "Timestep too small" on a node of the chain. Other standalone decks stopped the same way at the first clock edge. The rppd itself costs little. An rppd and cap_cmim RC into an inverter took 392 points against 345 with an ideal resistor.

## Fix

The chains are replaced by one RC and a NOR per phase, so each delayed edge is one short transition (see clockgen-phase-lag.md). The delayed phase rises with the advanced phase instead of a few ns later. A small NMOS empties each enable cap as soon as the other half's delayed phase rises, so the slow decay towards ground is gone. The drivers are inv_4 instead of inv_8, which still gives edges under 3 ns at ss_cold.

| Deck setting | Corners | Accepted points |
|---|---|---|
| gear, reltol 1e-4 | tt | 1221 |
| gear, reltol 1e-4 | ss and ff at -40 C and 95 C, ff at 1.08 V and 95 C, ss at 1.32 V and -40 C | 1136 to 1272 |
| trap, reltol 1e-3 | ss and ff at -40 C and 95 C, ff at 1.08 V and 95 C, ss at 1.32 V and -40 C | 373 to 395 |

That is about 200 points per clock edge at the project's settings. None of these runs stopped with "Timestep too small", and neither did trap at reltol 1e-4 or gear at reltol 1e-3 (tt, ss_cold, ff_hot).

## What is left

The phase definitions force three separate switching moments per clock edge: the advanced edge, the delayed edge 2 to 5 ns later, and the other half at least 10 ns after that. Each one costs about 30 points in this deck, and every output that falls to ground adds a settling tail. For comparison, a lone inv_1 on the same clock source takes about 53 points per edge, and one inv_4 into 1 pF about 60. Getting much below 200 per edge would need fewer separate moments, not smaller cells.
