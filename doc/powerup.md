# Slitone power-up runs

The macro powers up with a self-timed pulse. While the pulse is high, the bias block drives vvar, its low tap vvarlow, vgate and the off band plates' level from replicas of their own legs, and switches in the running band's core and bank tie the varactor nodes, the pair's gates and the off plates to those levels. The same switches load the tank so that it cannot start. When the pulse falls, the tank starts from its operating point. The datasheet's section Power-up gives the sequence, and this document records the runs of `make powerup`, which CI does not run.

Every run below was made with the extracted 2.5 GHz core and bank and the schematic 5 GHz cells, at code 1 and Vtune 0.9 V unless a table says otherwise. The 2.5 GHz start-up runs at the crossings were made again after the amplitude loop was damped, as their section gives. The 10 us and 1 us runs were not run again after that change. The other runs at 2.5 GHz and the 5 GHz run at tt were made on commit bbb429b on 2026-12-25 between 09:34 and 11:40 UTC, and the 10 us runs of the 5 GHz band at slow and fast on commit 38c7489, whose circuits and decks are the same, between 11:35 and 12:33 UTC. `python3 doc/powerup_table.py` prints the tables from the run folders. Failures are kept and marked.

## 10 us from the ramp against the operating point

`startup_10us` and `startup_10us_10g` run the macro for 10 us from a 10 ns supply ramp and for 10 us from its operating point, and compare the last microsecond of the two. The noise is held over 50 ps samples in both, since only the two runs are compared.

| Band | Corner | Swing, ramp against operating point (%) | Frequency (%) | Worst slow node (%) |
|---|---|---|---|---|
| 2.5 GHz | tt | -0.25 | -0.087 | -6.5, the low varactor section |
| 2.5 GHz | slow | -0.14 | -0.080 | -3.8, the low varactor section |
| 2.5 GHz | fast | -0.21 | -0.017 | 0.75 |
| 5 GHz | tt | -0.23 | -0.081 | -1.7, the high varactor nodes |
| 5 GHz | slow | -0.54 | -0.116 | -4.3, the high varactor nodes |
| 5 GHz | fast | -0.17 | -0.060 | -1.1, the high varactor nodes |

The swing and the frequency agree within 1% at every corner. The varactor nodes do not. Behind their 1 Mohm resistors they still move with a time constant near 5 us, in both runs, since the tank's swing shifts their mean through the varactors' junctions. After 10 us the ramp run's nodes lie within 1% only at fast in the 2.5 GHz band, and nowhere in the 5 GHz band, whose worst lies 1.1% off at fast. This stands in signoff/pending as powerup_node_levels, with the failure note Slow nodes short of their levels when the pulse ends.

## A 1 us supply ramp

`startup_1us` and `startup_1us_10g` ramp the supply and iref over 1 us and run to 1.2 us. The pulse does not rise on so slow a ramp (the failure note No power-up pulse on a 1 us supply ramp), so every row here is a failure.

| Band | Corner | Pulse | Swing at 1.18 us against steady (%) | Frequency (%) | Worst slow node at 1.16 us (%) |
|---|---|---|---|---|---|
| 2.5 GHz | slow | none | -18.4 | -7.0 | -110, the high varactor nodes near 0 V |
| 2.5 GHz | fast | none | -14.1 | -5.9 | -93 |
| 5 GHz | slow | none | -14.8 | -7.4 | -91 |
| 5 GHz | fast | none | -7.8 | -5.0 | -78 |

## Start-up at the crossings

The start-up benches at the five crossings of the specification's supply, temperature and passive ranges, at code 1, at the weakest start (code 3, Vtune 1.6 V) and, in the 2.5 GHz band, at the top of code 0 (Vtune 0.2 V). Settling is judged against the run from the operating point at the same crossing, code and Vtune, as in sign-off, and the modulation is the per-cycle swing's from 40 ns past the pulse to the end of the run.

The 2.5 GHz runs were made on commit 0cfa177, with the damped amplitude loop and the whole macro in the bench, on 2026-12-26 from 10:16 to 10:20 UTC.

| Crossing | Pulse end (ns) | Settle, code 1 (ns) | Settle, weakest (ns) | Settle, top of code 0 (ns) | Largest modulation (%) | Worst node at the pulse's end, code 1 (%) | Frequency move after the pulse, code 1 (%) |
|---|---|---|---|---|---|---|---|
| slow_cold_high | 26.4 | 33.8 | 35.2 | 32.2 | 0.53 | 3.4 | 0.14 |
| fast_hot_low | 20.2 | 34.2 | 38.7 | 31.8 | 0.32 | 4.5 | 0.09 |
| slow_hot | 26.1 | 38.5 | **41.2** | 35.1 | 0.41 | 9.2 | 0.10 |
| slow_passives_low | 22.7 | 30.0 | 32.9 | 28.8 | 0.31 | 9.8 | 0.18 |
| fast_passives_high | 23.5 | 37.9 | **42.6** | 33.9 | 0.53 | 1.4 | 0.08 |

The two settling times in bold miss the specification's 40 ns. The swing overshoots by 3% at most there and does not ring, so the time is the pulse and a slow growth from noise at hot corners (the failure note Envelope ring after the tank is released). They stand in signoff/pending as powerup_crossings. The lowest varactor trough after the pulse lay at most 20 mV below the operating point run's, at the weakest start at slow_passives_low.

The 5 GHz runs were made on commit bbb429b, as the top of this document gives.

| Crossing | Pulse end (ns) | Settle, code 1 (ns) | Settle, weakest (ns) | Worst node at the pulse's end, code 1 (%) | Frequency move after the pulse, code 1 (%) |
|---|---|---|---|---|---|
| slow_cold_high | 26.4 | 29.5 | 30.6 | 5.1 | 0.35 |
| fast_hot_low | 20.2 | 26.1 | 29.9 | 9.6 | 0.37 |
| slow_hot | 26.2 | 30.8 | 33.3 | 8.5 | 0.32 |
| slow_passives_low | 22.7 | 26.3 | 27.4 | 10.7 | 0.41 |
| fast_passives_high | 23.6 | 29.0 | 31.5 | 2.1 | 0.38 |

The 5 GHz band settles within 33.3 ns at every crossing.
