# Power at rate 0 over its 11 mW goal

The goal for 5 Gb/s mode is at most 11 mW at tt, set from the line-item budget that size_bias.py prints. With the buffer at 44 units the design gave 11.181 mW in the selftest bench at tt (`signoff sim signoff/slitone.toml selftest --corner tt -j 1` on a53e85c), but lost div8 in some mismatch samples at slow, and at 50 units it gives 11.627 mW, 0.63 mW over, in the same bench on e45edf3. The design before it drew 13.09 mW (the clean-clone run on 38c7489).

## Design

At rate 0 the prescaler now draws nothing. The bias block turns its ipre leg off, and an nfet pass switch on its own 1.5 pF coupling, biased at vss so that the switch sees the whole supply as gate drive, carries the buffer's clock to the divider's clock input. At rate 1 the pass switches are off, and an output stage in place of the old rate mux drives the slave's outputs into the divider. To drive the divider directly, the buffer runs 50 units (2.5 mA) at rate 0 instead of 38, and 60 units at rate 1 as before. The divider's dead-tank offset is 180 mV instead of 235 mV, 38 mV above the least that holds at fast in the sizing estimate.

## Cause

The divider's clock input holds about 110 fF a side at slow (an .ac run on Magic's netlist of the drawn divider), 71 fF on its schematic. Whatever drives it at 2.9 GHz must swing that load. The old rate mux did it with 1.3 mA. The buffer already drives the CDR's 50 fF, both pairs' drains and the prescaler's input, about 300 fF a side in all, so it runs current-limited, and each unit of 50 uA adds about 6 mV of clock at the divider at slow. At a 235 mV offset the drawn divider needed about 0.48 V of clock at slow, which the buffer gave at 46 units through a bare wire, but not at 54 units through a pass switch. At 180 mV the divider divides from about 0.34 V.

## Attempts

Each trial ran `signoff sim signoff/slitone.toml divide --corner slow --samples 0 -j 1` on uncommitted changes to 4f7df4f, on 2026-12-25 between 12:52 and 13:10 UTC. The clocks are the smaller side's peak-to-peak swing at clkp and at the divider's clock input.

| Trial | Buffer units | CDR clock (V) | Divider clock (V) | div8 ratio |
|---|---|---|---|---|
| 4f7df4f, rate mux at 13 x ipre | 38 | 0.573 | 0.547 | 7.9997 |
| rate mux at 11 x, 16 um pairs | 38 | 0.585 | 0.491 | 8.0001 |
| rate mux at 10 x, 16 um pairs | 38 | 0.586 | 0.471 | stopped |
| mux removed, divider wired to the buffer, no rate 1 path | 38 | 0.421 | 0.421 | stopped |
| the same | 46 | 0.480 | 0.480 | 7.9996 |
| pfet pass switch 30 um on the buffer's outputs | 38 | 0.374 | 0.218 | stopped |
| low-Vt pfet pass switch 30 um, L 0.35 um | 38 | 0.318 | 0.224 | stopped |
| nfet pass from the prescaler's clock node, 1.2 pF coupling | 46 | 0.431 | 0.343 | stopped |
| the same | 54 | 0.480 | 0.383 | stopped |
| 180 mV offset, divider wired to the buffer | 38 | 0.418 | 0.418 | 7.9998 |
| 180 mV offset, nfet pass on its own 1.5 pF coupling | 38 | 0.372 | 0.323 | stopped |
| the same | 42 | 0.399 | 0.348 | 7.9999 |
| the same | 46 | 0.426 | 0.372 | 7.9999 |

The pfet switches sit at the buffer's 1.3 V common mode, where their gate drive at slow is a few hundred mV, so a switch wide enough to pass the clock loads it with its own channel. The rate mux at 11 x ipre would save about 0.4 mW, and the removed mux with 46 units has no rate 1 path.

Mismatch decides the buffer's size. With the nfet pass at 38 units, 4 of the first 6 mismatch samples at slow stopped (`signoff sim signoff/slitone.toml divide --corner slow --samples 30 -j 1`, stopped after 7 samples). The decks of samples 1, 2, 5 and 6 then ran with the buffer's tail changed, through ngspice with the sign-off start-up file. At 40 units samples 1 and 2 stopped, at 42 units all four divided from 0.345 V, and at 44 units samples 2 and 5 divided from 0.359 and 0.363 V.

## Result

At 44 units the first draw of 30 mismatch samples at slow divided by 7.9997 to 8.0000 with no late div8 edge, from 0.342 to 0.375 V at the divider's clock input (`signoff sim signoff/slitone.toml divide --corner slow --samples 30 -j 2 --out build/divide_slow30` on a53e85c). On 2f8d46e, whose new leg switch moved every later device's draw, the same command (to build/divide_slow30_b) left 5 of 30 samples without div8, at 0.348 to 0.356 V, while others divided from 0.345 V. The design now keeps 50 units. The same command on e45edf3 then divided all 30 samples by 7.9996 to 8.0000 with no late edge, from 0.379 to 0.405 V. The rate 1 power is 22.209 mW at tt (selftest_10g on e45edf3, against 22.27 mW on 38c7489), since the buffer's tail at rate 1 is 60 units as before.

What stands in the way of 11 mW is the divider's clock input, and a drawn divider with narrower clock pairs or a lighter clock line would let the buffer shrink. On the schematic, clock pairs of 20 um instead of 40 um raised the clock at slow by 11%.
