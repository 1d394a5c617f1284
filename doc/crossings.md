# Slitone crossing runs

Slitone's sign-off corners pair the slow process with low supply, cold and high passives, and the fast process with high supply, hot and low passives. Before the corners count as closed, the specification asks each block's shortest bench to run once, outside CI, at the crossings that its ranges allow. This document records that run and its results.

## Corners

The crossings swap the supply ends against the process corners, and the passives against the transistors, and slow_hot runs the slow process hot, where a PMOS pair gives its least gm at the slow supply.

| Corner | Process | Supply | Temperature | Resistors and MIMs |
|---|---|---|---|---|
| slow_cold_high | ss | 1.89 V | -40 C | high |
| fast_hot_low | ff | 1.71 V | 85 C | low |
| slow_hot | ss | 1.71 V | 85 C | high |
| slow_passives_low | ss | 1.71 V | -40 C | low |
| fast_passives_high | ff | 1.89 V | 85 C | high |

## Running

Run `make crossings` from the project's root. It builds everything that `make all` builds, then runs

    signoff sim benches/crossings.toml startup divide tuning startup_10g divide_10g tuning_10g -j 2 \
      --out build/crossings --corner slow_cold_high,fast_hot_low,slow_hot,slow_passives_low,fast_passives_high

and leaves each run's deck and log, with a table of the figures, in build/crossings/spec.

| Bench | Blocks | Stimulus at each crossing |
|---|---|---|
| startup | bias, core, bank, coils, buffer | 60 ns from the operating point, then 80 ns from a 10 ns supply ramp, code 1, Vtune 0.9 V |
| divide | bias, buffer, divider | 2.9 GHz, 1.0 Vpp differential sine for 40 ns, then a still input |
| tuning | bias, core, bank, coils, buffer | 4 band codes x Vtune 0.2 and 1.6 V |
| startup_10g, tuning_10g | the same at rate 1, with the 5 GHz core and bank | as startup and tuning |
| divide_10g | bias, buffer, prescaler, divider | 5.8 GHz, 1.0 Vpp differential sine for 45 ns at rate 1, then a still input |

The 2.5 GHz benches run the macro's blocks at rate 0, so the prescaler's mux sits between the buffer and the divider in the divide bench.

## Run of 2026-12-26, amplitude loop

After C_T and the cs capacitor of the 2.5 GHz core were cut to damp its amplitude loop (the failure note Undamped amplitude loop at the top of code 0), the 2.5 GHz tuning bench ran at the five crossings on the tree of commit 0cfa177 from 11:50 to 11:53 UTC, as `signoff sim benches/crossings.toml tuning -j 5 --out build/crossings_loop` with the five crossings. The start-up bench ran there too, at code 1, at the weakest start and at the top of code 0, and the Slitone power-up runs document gives those runs. vco_core, vco_bank and divider were simulated extracted, and the other blocks from their schematics. The 5 GHz and divide benches were not run again.

| Corner | 2.5 GHz code | 2.5 GHz range | Room | Largest off band-switch oxide voltage |
|---|---|---|---|---|
| slow_cold_high | 0 | 2.4193 to 2.6195 GHz | 10.7 MHz | 1.269 V |
| fast_hot_low | 1 | 2.3872 to 2.6319 GHz | 42.8 MHz | 1.158 V |
| slow_hot | 0 | 2.3873 to 2.5795 GHz | 9.5 MHz | 1.161 V |
| slow_passives_low | 1 | 2.3814 to 2.6426 GHz | 48.6 MHz | 1.136 V |
| fast_passives_high | 0 | 2.4172 to 2.6114 GHz | 12.9 MHz | 1.285 V |

Every crossing holds the 2.5 GHz lock margin, with the least room at slow_hot as before.

## Run of 2026-12-25, lock margin

These runs judge the lock margin of both bands, which the smaller band steps now give at every crossing. The start-up and tuning benches of both bands ran on commit bf77d46 from 14:02 to 14:12 UTC, as `signoff sim benches/crossings.toml startup tuning startup_10g tuning_10g -j 4 --out build/crossings17` with the five crossings. The divide benches ran on commit 372b4e5, with the rate 0 power route, from 14:29 to 14:31 UTC, as `signoff sim benches/crossings.toml divide divide_10g -j 4 --out build/crossings17d`. Between the two commits only the prescaler, buffer, divider and the bias block's prescaler leg changed, and the start-up and tuning benches hold the same cores and banks. vco_core, vco_bank and divider were simulated extracted, and bias, cml_buffer, prescaler, vco_core_10g and vco_bank_10g from their schematics. No mismatch sample was run.

### Tuning

The margin band is the code that covers 2.43 to 2.57 GHz, or 4.86 to 5.14 GHz, with most room. Room is the smaller of its two distances past those ends.

| Corner | 2.5 GHz code | 2.5 GHz range | Room | 5 GHz code | 5 GHz range | Room |
|---|---|---|---|---|---|---|
| slow_cold_high | 0 | 2.4181 to 2.6144 GHz | 11.9 MHz | 0 | 4.7814 to 5.2979 GHz | 78.6 MHz |
| fast_hot_low | 1 | 2.3883 to 2.6306 GHz | 41.7 MHz | 1 | 4.7450 to 5.3203 GHz | 115.0 MHz |
| slow_hot | 0 | 2.3866 to 2.5786 GHz | 8.6 MHz | 0 | 4.7099 to 5.1839 GHz | 43.9 MHz |
| slow_passives_low | 1 | 2.3828 to 2.6410 GHz | 47.2 MHz | 1 | 4.7283 to 5.3316 GHz | 131.7 MHz |
| fast_passives_high | 0 | 2.4170 to 2.6107 GHz | 13.0 MHz | 0 | 4.8068 to 5.2726 GHz | 53.2 MHz |

Every crossing holds both margins. The 2.5 GHz band has the least room at slow_hot, where code 0 reaches 2.5786 GHz, and the slow_hot gap of the run below is gone. The largest off band-switch oxide voltage is 1.432 V at slow_cold_high at 2.5 GHz and 1.446 V at slow_cold_high and fast_passives_high at 5 GHz.

### Start-up

The start-up benches run at code 1 and Vtune 0.9 V and judge settling against a run from the operating point at the same crossing.

| Corner | 2.5 GHz settling (max 40 ns) | 2.5 GHz swing | 5 GHz settling | 5 GHz swing |
|---|---|---|---|---|
| slow_cold_high | **44.00 ns** | 1.787 Vpp | 29.33 ns | 2.887 Vpp |
| fast_hot_low | 33.62 ns | 1.669 Vpp | 25.91 ns | 2.480 Vpp |
| slow_hot | 36.91 ns | 1.648 Vpp | 30.61 ns | 2.597 Vpp |
| slow_passives_low | 29.14 ns | 1.750 Vpp | 26.12 ns | 2.781 Vpp |
| fast_passives_high | 35.47 ns | 1.701 Vpp | 28.58 ns | 2.629 Vpp |

The 2.5 GHz band at slow_cold_high missed 40 ns, as it did on bbb429b (43.7 ns, the Slitone power-up runs document). Since the amplitude loop was damped it settles in 33.8 ns there (the run of 2026-12-26 above).

### Divide

The CDR clock swing is the smaller of clkp's and clkn's, and the divider clock is the smaller side's swing at the divider's clock input. At rate 0 the buffer now drives the divider through a pass switch, and at rate 1 the prescaler does.

| Corner | 2.9 GHz ratio (8 +- 0.01) | Late edges | CDR clock | Divider clock | 5.8 GHz ratio (16 +- 0.02) | Late edges | CDR clock (min 0.3 V) | Divider clock |
|---|---|---|---|---|---|---|---|---|
| slow_cold_high | 7.9999 | 0 | 0.466 V | 0.408 V | 16.000 | 0 | 0.488 V | 0.525 V |
| fast_hot_low | 8.0000 | 0 | 0.400 V | 0.333 V | 16.000 | 0 | 0.427 V | 0.374 V |
| slow_hot | 7.9997 | 0 | 0.413 V | 0.353 V | 16.000 | 0 | 0.421 V | 0.398 V |
| slow_passives_low | 8.0000 | 0 | 0.415 V | 0.351 V | 16.000 | 0 | 0.445 V | 0.453 V |
| fast_passives_high | 7.9999 | 0 | 0.448 V | 0.388 V | 16.000 | 0 | 0.470 V | 0.450 V |

## Run of 2026-12-25, both bands

The crossing runs ran on commit 62193fb from 00:21 to 00:27 UTC on 2026-12-25, as `make crossings` runs them but with `-j 6`, with the five crossings and the benches of both bands. vco_core, vco_bank and divider were simulated extracted, from Magic's netlists with parallel fingers merged, and bias, cml_buffer, prescaler, vco_core_10g and vco_bank_10g from their schematics. No mismatch sample was run. Every figure met its limit except the 2.5 GHz lock range at slow_hot, which the run above closes.

### Start-up

| Corner | 2.5 GHz settling (max 40 ns) | 2.5 GHz swing (min 1.0 Vpp) | 5 GHz settling | 5 GHz swing |
|---|---|---|---|---|
| slow_cold_high | 16.03 ns | 1.487 Vpp | 19.40 ns | 2.424 Vpp |
| fast_hot_low | 27.63 ns | 1.365 Vpp | 26.17 ns | 2.205 Vpp |
| slow_hot | 19.22 ns | 1.355 Vpp | 21.04 ns | 2.229 Vpp |
| slow_passives_low | 20.78 ns | 1.463 Vpp | 23.00 ns | 2.428 Vpp |
| fast_passives_high | 15.50 ns | 1.566 Vpp | 18.91 ns | 2.422 Vpp |

Start-up runs with code 3 and Vtune 1.6 V, the weakest start point of each core, ran on the same commit as `signoff sim benches/crossings.toml startup startup_10g -j 2 --out build/crossings_weak --corner fast_hot_low,slow_hot --at band1_set=1 --at band0_set=1 --at vtune_set=1.6`. The 2.5 GHz core settled in 33.13 ns with 1.104 Vpp at fast_hot_low and in 25.63 ns with 1.074 Vpp at slow_hot. The 5 GHz core settled in 27.83 ns with 2.000 Vpp at fast_hot_low and in 23.35 ns with 1.954 Vpp at slow_hot. The 2.5 GHz core's weakest start is 3.8 ns quicker than in the night run below, because its tail line now has its own diode, charged during the supply ramp.

### Divide

The clock swing is the smaller of clkp's and clkn's peak-to-peak swings while the sine runs.

| Corner | 2.9 GHz ratio (8 +- 0.01) | Late edges | Clock swing | 5.8 GHz ratio (16 +- 0.02) | Late edges | Clock swing (min 0.3 V) |
|---|---|---|---|---|---|---|
| slow_cold_high | 7.9998 | 0 | 0.588 V | 15.999 | 0 | 0.502 V |
| fast_hot_low | 7.9999 | 0 | 0.482 V | 16.000 | 0 | 0.437 V |
| slow_hot | 7.9995 | 0 | 0.544 V | 16.002 | 0 | 0.437 V |
| slow_passives_low | 8.0000 | 0 | 0.498 V | 16.000 | 0 | 0.458 V |
| fast_passives_high | 7.9999 | 0 | 0.571 V | 16.000 | 0 | 0.482 V |

### Tuning

| Corner | 2.5 GHz best code | 2.5 GHz lock range | 5 GHz best code | 5 GHz lock range |
|---|---|---|---|---|
| slow_cold_high | 1 | 2.3680 to 2.5638 GHz | 0 | 4.8562 to 5.3954 GHz |
| fast_hot_low | 1 | 2.3830 to 2.6303 GHz | 1 | 4.7329 to 5.3137 GHz |
| slow_hot | 0 | 2.4504 to 2.6593 GHz, missed | 0 | 4.7763 to 5.2739 GHz |
| slow_passives_low | 1 | 2.3744 to 2.6370 GHz | 1 | 4.7090 to 5.3244 GHz |
| fast_passives_high | 1 | 2.3735 to 2.5575 GHz | 0 | 4.8776 to 5.3419 GHz |

At slow_hot no 2.5 GHz code covers 2.45 to 2.55 GHz. Code 0 reaches down to 2.4504 GHz, 0.4 MHz short, and code 1 (2.3369 to 2.5261 GHz) stops 24 MHz short of the top. A tuning run at slow_hot on commit ed072e9, from before the 10 Gb/s band, with that corner added to a copy of its crossings configuration, gave 2.4522 GHz for code 0, so the gap is the drawn bank's and was there before the band was added. It was not mended here and stands in signoff/pending. The 2.5 GHz lock range's top holds by 7.5 MHz at fast_passives_high. The largest off-switch oxide voltage is 1.496 V in the 2.5 GHz bank (slow_cold_high) and 1.503 V in the 5 GHz bank (fast_passives_high).

## Run of 2026-12-24, night

The crossing runs ran on commit 939f7e7 from 20:59 to 21:01 UTC on 2026-12-24, as `signoff sim benches/crossings.toml startup divide tuning -j 6 --out build/crossings` with the four crossings, after the vmid leg was halved to 50 uA. vco_core, vco_bank and divider were simulated extracted, from Magic's netlists with parallel fingers merged, and bias and cml_buffer from their schematics. No mismatch sample or other bench was run. Every figure below meets its limit at all four crossings.

### Start-up

| Corner | Settling (max 40 ns) | Swing (min 1.0 Vpp) |
|---|---|---|
| slow_cold_high | 19.85 ns | 1.537 Vpp |
| fast_hot_low | 32.07 ns | 1.400 Vpp |
| slow_passives_low | 20.90 ns | 1.642 Vpp |
| fast_passives_high | 28.18 ns | 1.310 Vpp |

A start-up run at fast_hot_low with code 3 (band1 and band0 high) and Vtune 1.6 V, the weakest start point of the core, settled in 36.92 ns with a swing of 1.097 Vpp, at 21:01 UTC on the same commit. It ran as `signoff sim benches/crossings.toml startup --corner fast_hot_low --at band1_set=1 --at band0_set=1 --at vtune_set=1.6 --out build/crossings_c3`. It meets both limits with less room than the 31.81 ns and 1.349 Vpp of the morning run, because the tail now carries 2.1 mA instead of 3 mA. A trial with a 2.0 mA tail settled there in 40.21 ns, as the design failure note "Power goal missed at tt" records.

### Divide

The clock swing is the smaller of clkp's and clkn's peak-to-peak swings while the sine runs (min 0.3 V). The duty-cycle error is that of v(clkp) - v(clkn) over 40 cycles after 20 ns, and has no limit.

| Corner | Ratio (8 +- 0.01) | Late div8 edges (max 0) | Clock swing | Duty-cycle error | iref pin | vmid |
|---|---|---|---|---|---|---|
| slow_cold_high | 7.9999 | 0 | 0.505 V | 0.45% | 0.449 V | 1.064 V |
| fast_hot_low | 8.0000 | 0 | 0.418 V | 0.40% | 0.460 V | 0.925 V |
| slow_passives_low | 8.0000 | 0 | 0.431 V | 0.43% | 0.269 V | 1.022 V |
| fast_passives_high | 7.9999 | 0 | 0.489 V | 0.45% | 0.639 V | 0.971 V |

### Tuning

The lock range is that of the best band over Vtune 0.2 to 1.6 V, which must cover 2.45 to 2.55 GHz.

| Corner | Best code | Lock range | Largest off-switch oxide voltage |
|---|---|---|---|
| slow_cold_high | 1 | 2.3724 to 2.5649 GHz | 1.485 V |
| fast_hot_low | 1 | 2.3912 to 2.6311 GHz | 1.169 V |
| slow_passives_low | 1 | 2.3915 to 2.6404 GHz | 1.194 V |
| fast_passives_high | 1 | 2.3707 to 2.5583 GHz | 1.309 V |

The top of the lock range holds by 8 MHz at fast_passives_high and by 15 MHz at slow_cold_high, and the off-switch oxide reaches 1.485 V at slow_cold_high, so these three figures have the least room.

## Run of 2026-12-24, evening

The same runs on commit 88d855c (a working commit that is not in the history) from 17:00 to 17:06 UTC, with the vmid leg at 100 uA and otherwise the same cells, met every limit. Its start-up settling was at most 32.07 ns (fast_hot_low), its code 3 start at fast_hot_low with Vtune 1.6 V settled in 37.40 ns with 1.097 Vpp, its clock swing was at least 0.416 V, and its lock ranges were within 0.1 MHz of the night run's.

## Run of 2026-12-24, morning

`make crossings` ran from 05:17:53 to 05:49:10 UTC on 2026-12-24 on commit 3e3760e, with the first drawn core and bank (a 3 mA tail, a 2.2 kohm resistor across the tank and a single varactor section) extracted per finger, and the divider as a schematic. Every figure met its limit. Its start-up settling was at most 29.32 ns (fast_hot_low), its code 3 start at fast_hot_low with Vtune 1.6 V settled in 31.81 ns with 1.349 Vpp, its lock ranges reached 2.65 GHz or more at every crossing, and its largest off-switch oxide voltage was 1.440 V.

## Earlier run on the schematics

An earlier `make crossings` ran from 03:35:46 to 03:39:46 UTC on 2026-12-24 on the schematics of all five blocks, with estimated wire capacitors on vco_core and vco_bank (commit 6cac2f3). Every figure met its limit. Its start-up settling was at most 28.26 ns (fast_hot_low), and its code 3 start at fast_hot_low with Vtune 1.6 V settled in 33.25 ns with 1.2238 Vpp.
