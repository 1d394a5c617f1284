# Drawn divider drops edges under mismatch

The divider's slave latch drives the CML-to-CMOS converter, a mirror-loaded pair whose output convout feeds the inverter that makes half. With the divider drawn and extracted, the converter pair of 10 um a side left the slave too little margin, and a mismatch sample at tt lost div8 edges.

## What was seen

The extracted divider divided by 8.000 at tt, slow and fast, but in 1 of the 30 mismatch samples at tt (sample 7) the divide bench found no ninth div8 edge, so divide_mismatch and dead_tank_mismatch were not met. The per-finger extraction before it had failed samples 25 and 27. Each latch output carries 18 to 24 fF of wiring against the 5 fF estimated, and each clock gate line about 28 fF besides the coupling MIM, 18 fF of it the MIM's bottom plate to vss. The latch swing is 0.55 V at tt against 0.68 V on the schematic, and the clock at the gates 0.42 V against 0.48 V.

In sample 7 both latches still divide by two. The slave is lopsided, with slavep swinging 0.58 V and slaven 0.38 V, so its differential output runs from -0.50 to +0.23 V instead of about ±0.45 V. The converter then steers only part of its tail on one half cycle, convout stays between 0.44 and 1.32 V, and it crosses mid-rail on only 31 of the 45 half-rate cycles, so half and div8 miss edges.

## Cause

The converter pair loads the slave's outputs with its gates, and only the side whose drain is convout kicks the converter's 1.2 V swing back into slaven. The other side's drain is the mirror's diode, which hardly moves. With the drawn wiring the slave has little swing to spare, so this unequal load skews it in samples whose offsets lean the same way. The following trials ran the divide deck of sample 7 on the extracted netlist with ngspice and the sign-off start-up file.

| Trial on sample 7 | Corner | Latches | div8 |
|---|---|---|---|
| as drawn | tt | divide by two, slave lopsided | no ninth edge |
| latch output wiring scaled by 0.75 | tt | divide by two | divides by 8 |
| clock gate wiring scaled by 0.5 | tt | divide by two | divides by 8 |
| converter pair 5 um a side | tt | divide by two | divides by 8 |
| converter pair 5 um, gates tied to a fixed 1.5 V | slow | divide by two | not measured |
| converter pair 5 um | slow | the master divides by three | wrong ratio |

The stress trial of the first design, with every latch output's wiring scaled by 1.25, lost edges in samples 6, 7, 8 and 19 at tt. With the pair at 5 um a side the same stress held in all four.

## Fix

The converter pair is now 5 um a side in two fingers of 2.5 um, half the width of the delay table's cell, at the same 400 uA tail and 10 um mirror. That halves its gate load and its kickback on the slave, and costs no current. The pair still steers fully from the slave's swing, and convout swings from 0.44 to 1.59 V at tt and from 0.33 to 1.63 V at slow in the nominal runs.

Sizing from the drawn wire loads also widened the first TSPC stage. The drawn quarter line with the second stage's clock pin carries about 26 fF, beyond the delay table's 15 fF, and at 15 fF only the 1.5/3 um stage keeps a 1.5 times margin at slow. Its input stack is 6 um, twice its width, for the 11 fF of wiring on quarterfirst. The inverter stays at 2/6 um, the smallest in the table whose slower edge into the stage's clock pin and the drawn half line fits in 69 ps at slow. The larger stage adds 41 uA of switching current at tt.

## Results

All runs are of the divide bench with the divider extracted from the drawn layout (merged netlist) and the bias block and buffer from their schematics, on 2026-12-24.

| Run | Command | Time (UTC) | Result |
|---|---|---|---|
| before the fix, tt, 30 samples | `signoff sim signoff/slitone.toml divide --corner tt -j 3` | 16:22 | sample 7 gives no ratio |
| nominal, three corners | `signoff run signoff/divider.toml -j 2` | 16:39 | SIGNOFF PASS, ratio 7.99989 at tt, 7.99969 at slow, 7.99993 at fast, no late edges |
| tt, 30 samples | `signoff sim signoff/slitone.toml divide --corner tt -j 2` | 16:40 | ratio 7.9997 to 8.0001 in all 30, no late edges |
| slow, 30 samples | `signoff sim signoff/slitone.toml divide --corner slow --samples 30 -j 3` | 16:45 | 26 of 30 divide by 8, samples 7, 15, 24 and 25 give no ratio, no late edges in any |
| overdrive, three corners | `signoff sim signoff/slitone.toml overdrive --corner tt,slow,fast -j 1` | 16:39 | count 93 at every corner, 0.2 counts from 92.8 |

With the narrower pair the latch swing in the nominal tt run is 0.62 V a side against 0.53 V before, from the same deck run with ngspice and the sign-off start-up file on the extracted netlist. The divider draws 1.49 mA at tt, 1.41 mA at slow and 1.58 mA at fast in the nominal runs, against 1.45 mA at tt before the fix. The clock swing at clkp and clkn is 0.46 V a side at tt, 0.49 V at slow and 0.43 V at fast, and the divider needs no more than that from the buffer.

## What is still open

The slow corner is not a row, but 4 of its 30 mismatch samples still lose div8 edges, so the margin there is thin. In those samples the latches themselves fail, the master dividing by three or skipping, while the converter and the TSPC stages follow what they are given. The trials below ran slow samples 7, 15 and 18, which failed in a slow run of the fix before the TSPC stage was widened (16:35 UTC). Widening the stage reorders the devices in the extracted netlist and so reshuffles the mismatch draws, which is why the failing samples differ between the two runs.

| Trial at slow, converter pair 5 um | Samples that still fail |
|---|---|
| as drawn | 7, 15, 18 |
| latch output wiring scaled by 0.75 | 15 |
| latch output wiring scaled by 0.5 | none |
| clock gate wiring scaled by 0.5 | 7, 15, 18 |
| converter pair 3.5 um a side | 7, 15 |

Further trials ran slow samples 7, 15, 24 and 25, which fail in the slow run above, on the final netlist. Every trial in this section ran the divide deck on the extracted netlist with ngspice and the sign-off start-up file, between 16:35 and 16:56 UTC.

| Trial at slow on the final netlist | Samples that still fail |
|---|---|
| converter pair 2.5 um a side | 7, 15, 25 |
| cascodes with their gates at vdd over the converter pair | 7, 15, 24, 25 |
| converter tail on a filtered copy of its bias | 7, 15, 25 of those run |
| inverter input held low, so the TSPC stages stand still | 7, 15, 25 of those run |
| converter pair's gates held at 1.5 V | none, both latches divide by two |

The slave divides in every sample when nothing loads its outputs, but the converter's load on them tips these samples over. So the latches need either about half their output wiring or more drive of their own. The wiring lies mostly in the device rows, in the strips, gate rails and buses of the interdigitated pairs, and not in the trunks and links. A narrower met4 link (0.4 um instead of 0.6 um), a wider trunk pitch or narrower lines to the trunks each moved a latch output by less than 0.3 fF. The next step is more latch tail current with the load resistance and the pairs scaled to keep the swing, which the buffer's sizing script sets, or latch rows with fewer strips and rails on the output nets.
