# Power goal missed at tt

The goal is a total power of at most 10 mW at tt. With the drawn divider's first TSPC stage widened so that it divides under mismatch, the selftest bench gave 10.118 mW at tt on the extracted cells, 0.12 mW over.

## Attempts

Each attempt ran `signoff sim signoff/slitone.toml selftest --corner tt` on 2026-12-24 between 20:30 and 20:55 UTC, on the extracted core, bank and divider unless the table says schematic. The divider's margin is the count of mismatch samples at slow that drop div8 edges, from `signoff sim signoff/slitone.toml divide --corner slow --samples 30`, a run outside sign-off. The weakest start is the code 3 start-up at fast_hot_low with Vtune 1.6 V, from benches/crossings.toml. The start row's figures come from the runs of the drawn design before these attempts, the clean-clone sign-off run for its power and the evening crossing run for its start.

| Attempt | Change | Power at tt | Divider samples failing at slow | Weakest start | Kept |
|---|---|---|---|---|---|
| start | as drawn | 10.118 mW | 4 of 30 | 37.40 ns, 1.097 Vpp | |
| 1 | vmid leg halved to 50 uA, its diode 2 um and its resistor 3.0 kohm | 10.039 mW | 4 of 30 | 36.92 ns, 1.097 Vpp | yes |
| 2 | as 1, buffer tail 35 units (1.75 mA) instead of 36 | 9.959 mW | 5 of 30 | not run | no |
| 3 | as 1, oscillator tail 20 diode fingers (2.0 mA), core redrawn | 9.848 mW | not run | 40.21 ns, 1.005 Vpp | no |

Attempt 1 keeps the vmid leg's current density, so vmid still follows the buffer pair's threshold, and its bypass now settles in 15 ns instead of 8 ns. Attempt 2 takes clock swing from the divider, whose margin at slow is already short. Attempt 3 passes vco_core's own sign-off and costs 0.2 dB of phase noise at fast (-115.70 against -115.91 dBc/Hz at Vtune 0.9 V), but its weakest start misses the 40 ns settling limit.

## Result

The design keeps attempt 1. The rest of the power sits in the oscillator tail, which the weakest start needs, the buffer, which the divider's clock swing needs, and the divider, whose latches need more drive of their own at slow. The goal stays open in signoff/pending with its best figure.
