# Slitone power-up runs

The macro powers up with a self-timed pulse. While the pulse is high, the bias block drives vvar, its low tap vvarlow, vgate and the off band plates' level from replicas of their own legs, and switches in the running band's core and bank tie the varactor nodes, the pair's gates and the off plates to those levels. The same switches load the tank so that it cannot start. When the pulse falls, the tank starts from its operating point. The datasheet's section Power-up gives the sequence, and this document records the runs of `make powerup`, which CI does not run.

Every run below was made with the extracted 2.5 GHz core and bank and the schematic 5 GHz cells, at code 1 and Vtune 0.9 V unless a table says otherwise. The runs at 2.5 GHz and the 5 GHz run at tt were made on commit bbb429b on 2026-12-25 between 09:34 and 11:40 UTC, and the 10 us runs of the 5 GHz band at slow and fast on commit 38c7489, whose circuits and decks are the same, between 11:35 and 12:33 UTC. `python3 doc/powerup_table.py` prints the tables from the run folders. Failures are kept and marked.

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

The start-up benches at the five crossings of the specification's supply, temperature and passive ranges, at code 1 and at the weakest start (code 3, Vtune 1.6 V). Settling is judged against the run from the operating point at the same crossing, code and Vtune, as in sign-off.

| Band | Crossing | Pulse end (ns) | Settle, code 1 (ns) | Settle, weakest (ns) | Worst node at the pulse's end, code 1 (%) | Frequency move after the pulse, code 1 (%) |
|---|---|---|---|---|---|---|
| 2.5 GHz | slow_cold_high | 26.4 | **43.7** | 35.9 | 3.4 | 0.14 |
| 2.5 GHz | fast_hot_low | 20.2 | 33.0 | 39.9 | 4.4 | 0.15 |
| 2.5 GHz | slow_hot | 26.2 | 36.6 | **43.0** | 9.2 | 0.21 |
| 2.5 GHz | slow_passives_low | 22.7 | 29.7 | 31.9 | 9.6 | 0.28 |
| 2.5 GHz | fast_passives_high | 23.6 | 35.6 | **44.0** | 1.4 | 0.16 |
| 5 GHz | slow_cold_high | 26.4 | 29.5 | 30.6 | 5.1 | 0.35 |
| 5 GHz | fast_hot_low | 20.2 | 26.1 | 29.9 | 9.6 | 0.37 |
| 5 GHz | slow_hot | 26.2 | 30.8 | 33.3 | 8.5 | 0.32 |
| 5 GHz | slow_passives_low | 22.7 | 26.3 | 27.4 | 10.7 | 0.41 |
| 5 GHz | fast_passives_high | 23.6 | 29.0 | 31.5 | 2.1 | 0.38 |

The three settling times in bold miss the specification's 40 ns. The 2.5 GHz core's envelope rings after the tank is released, and at these crossings its second dip falls under 90% of the steady swing (the failure note Envelope ring after the tank is released). They stand in signoff/pending as powerup_crossings. The lowest varactor trough after the pulse lay within 19 mV of the operating point run's everywhere, and up to 19 mV below it at the weakest start at slow_passives_low.
