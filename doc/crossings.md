# Slitone crossing runs

Slitone's sign-off corners pair the slow process with low supply, cold and high passives, and the fast process with high supply, hot and low passives. Before the corners count as closed, the specification asks each block's shortest bench to run once, outside CI, at the crossings that its ranges allow. This document records that run and its results.

## Corners

The four crossings swap the supply ends against the process corners, and the passives against the transistors.

| Corner | Process | Supply | Temperature | Resistors and MIMs |
|---|---|---|---|---|
| slow_cold_high | ss | 1.89 V | -40 C | high |
| fast_hot_low | ff | 1.71 V | 85 C | low |
| slow_passives_low | ss | 1.71 V | -40 C | low |
| fast_passives_high | ff | 1.89 V | 85 C | high |

## Running

Run `make crossings` from the project's root. It builds everything that `make all` builds, then runs

    signoff sim benches/crossings.toml startup divide tuning -j 2 --out build/crossings \
      --corner slow_cold_high,fast_hot_low,slow_passives_low,fast_passives_high

and leaves each run's deck and log, with a table of the figures, in build/crossings/spec.

| Bench | Blocks | Stimulus at each crossing |
|---|---|---|
| startup | bias, core, bank, coils, buffer | 10 ns supply ramp, code 1, Vtune 0.9 V, 100 ns |
| divide | bias, buffer, divider | 2.9 GHz, 1.0 Vpp differential sine for 40 ns, then a still input |
| tuning | bias, core, bank, coils, buffer with divider load | 4 band codes x Vtune 0.2 and 1.6 V |

## Run of 2026-12-24

`make crossings` ran from 05:17:53 to 05:49:10 UTC on 2026-12-24 (31 min of wall time on two cores) on commit 3e3760e. vco_core and vco_bank were simulated extracted from the GDS that layout/draw_core.py and layout/draw_bank.py write, and bias, cml_buffer and divider from their schematics. No mismatch sample or other bench was run. Every figure below meets its limit at all four crossings.

### Start-up

| Corner | Settling (max 40 ns) | Swing (min 1.0 Vpp) |
|---|---|---|
| slow_cold_high | 21.53 ns | 1.861 Vpp |
| fast_hot_low | 29.32 ns | 1.618 Vpp |
| slow_passives_low | 21.65 ns | 1.846 Vpp |
| fast_passives_high | 27.27 ns | 1.629 Vpp |

A start-up run at fast_hot_low with code 3 (band1 and band0 high) and Vtune 1.6 V, the weakest start point of the core, settled in 31.81 ns with a swing of 1.349 Vpp on the extracted core and bank, at 05:50 UTC on 2026-12-24. It ran as `signoff sim benches/crossings.toml startup --corner fast_hot_low --at band1_set=1 --at band0_set=1 --at vtune_set=1.6 --out build/crossings_c3`.

### Divide

The clock swing is the smaller of clkp's and clkn's peak-to-peak swings while the sine runs (min 0.3 V). The duty-cycle error is that of v(clkp) - v(clkn) over 40 cycles after 20 ns, and has no limit.

| Corner | Ratio (8 +- 0.01) | Late div8 edges (max 0) | Clock swing | Duty-cycle error | iref pin | vmid |
|---|---|---|---|---|---|---|
| slow_cold_high | 8.0000 | 0 | 0.536 V | 1.04% | 0.449 V | 1.055 V |
| fast_hot_low | 8.0001 | 0 | 0.437 V | 0.82% | 0.460 V | 0.901 V |
| slow_passives_low | 8.0000 | 0 | 0.453 V | 0.90% | 0.269 V | 1.009 V |
| fast_passives_high | 7.9998 | 0 | 0.521 V | 1.01% | 0.639 V | 0.951 V |

The divide bench holds no drawn cell, so these figures are the same as in the schematic run of 03:35 UTC.

### Tuning

The lock range is that of the best band over Vtune 0.2 to 1.6 V, which must cover 2.45 to 2.55 GHz.

| Corner | Best code | Lock range | Largest off-switch oxide voltage |
|---|---|---|---|
| slow_cold_high | 0 | 2.3907 to 2.7240 GHz | 1.440 V |
| fast_hot_low | 1 | 2.3461 to 2.6525 GHz | 1.194 V |
| slow_passives_low | 1 | 2.3483 to 2.6663 GHz | 1.205 V |
| fast_passives_high | 0 | 2.3897 to 2.7139 GHz | 1.361 V |

## Earlier run on the schematics

An earlier `make crossings` ran from 03:35:46 to 03:39:46 UTC on 2026-12-24 on the schematics of all five blocks, with estimated wire capacitors on vco_core and vco_bank (commit 6cac2f3). Every figure met its limit. Its start-up settling was at most 28.26 ns (fast_hot_low), and its code 3 start at fast_hot_low with Vtune 1.6 V settled in 33.25 ns with 1.2238 Vpp.
