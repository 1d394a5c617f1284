# 5 GHz code 1 low on the extracted bank

With the 5 GHz bank drawn and simulated extracted, and the 5 GHz core still its schematic with estimated wire capacitors, code 1 at tt and Vtune 0.9 V ran at 4.522 GHz instead of 4.993 GHz. No code reached 5.10 GHz at tt, where code 0 tuned only from 4.385 to 4.799 GHz, so lock_high_10g and lock_margin_high_10g failed.

## Cause

The drawn bank holds more capacitance on each tank side than the schematic's wire estimates, and at 5 GHz the tank is about 1.3 pF a side, so each 13 fF moves the frequency by about 0.5%. Each output has 95 fF to vss, mostly the met3 bottom plates of the coupling arrays, against an estimate of 20 fF. Each varactor node has about 30 fF to vss, vtune and the other side, against 10 fF. The coupling MIMs are about 25 times the varactor, so a varactor node follows its output and its capacitance counts almost in full. The devices add more. The varactor row's dummies hold their gates on the side node, and the drawn diffusions are larger than the schematic's junction estimates. The 215 fF that Magic finds across each coupling array lies in parallel with 4.8 pF and moves nothing.

The pair that centred code 1 on the schematic is 0.175 pF a side, less than what the drawn bank adds, so the centring pair alone cannot bring code 1 back to 5.00 GHz.

## Fix

Not made yet. The pair that centred code 1 on the schematic is smaller than what the drawn bank adds, and the drawn 5 GHz core takes code 1 a further 2.8% lower (the failure note 5 GHz tank wiring over its estimates). Without its centring pair the drawn bank alone brings code 1 back only to 4.847 GHz, so the tank needs about 0.1 pF a side less fixed capacitance from the bank, and more for the core, or a smaller 5 GHz tank coil. That is a change to the 5 GHz tank, and every 5 GHz row rests on it. Until it is made, the drawn bank keeps the centring pair of its schematic, so that it matches the schematic that sign-off simulates, and `make drawn_10g` runs its configuration outside CI, where its lock_high_10g row fails.

## Runs

These runs were made outside sign-off on 2026-12-25 between 21:30 and 22:20 UTC, with the drawn bank put in place of its schematic in slitone.toml. The rows come from `signoff sim signoff/slitone.toml pushing_10g --corner tt -j 1`, whose two supply steps are averaged. The probes are single 40 ns runs of the same deck at the nominal supply. They were run in ngspice directly, on copies of its netlist with one part of the bank changed, and no signoff check judged them.

| Bank in the tank, code 1, Vtune 0.9 V, tt | Frequency (GHz) |
|---|---|
| schematic, with its wire estimates (pushing_10g) | 4.993 |
| schematic devices alone (probe) | 5.083 |
| extracted devices, no wiring capacitance (probe) | 4.939 |
| extracted, without the outputs' capacitance to vss (probe) | 4.680 |
| extracted, without the varactor nodes' capacitance except to the outputs (probe) | 4.664 |
| extracted, with the 9.2 um centring pair (pushing_10g) | 4.522 |
| extracted, without the centring MIMs (probe) | 4.830 |
| extracted, no centring pair, the variant not kept (pushing_10g) | 4.847 |

On a variant of the drawn bank without its centring pair, which was not kept, `signoff sim signoff/slitone.toml tuning_10g --corner C -j 1` gave these ranges of the best band, code 0 at every corner, lowest at Vtune 1.6 V and highest at 0.2 V.

| Corner | Code 0 (GHz) | lock_low_10g, at most 4.90 | lock_high_10g, at least 5.10 | lock_margin_low_10g, at most 4.86 | lock_margin_high_10g, at least 5.14 |
|---|---|---|---|---|---|
| tt | 4.6757 to 5.1816 | met by 224 MHz | met by 82 MHz | met by 184 MHz | met by 42 MHz |
| slow | 4.6585 to 5.1549 | met by 242 MHz | met by 55 MHz | met by 202 MHz | met by 15 MHz |
| fast | 4.7007 to 5.2416 | met by 199 MHz | met by 142 MHz | met by 159 MHz | met by 102 MHz |

Code 1 reaches up to 5.0454 GHz at tt, 4.9936 GHz at slow and 5.1215 GHz at fast. The crossings were not run. On the schematic code 0 topped out 109 MHz lower at slow_hot than at slow, so there the drawn bank may leave no code with the lock margin.
