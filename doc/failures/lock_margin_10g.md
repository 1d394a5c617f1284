# 5 GHz lock margin at the passive crossings

The 5 GHz lock range must fall inside one code with 40 MHz to spare at each end, so some code must cover 4.86 to 5.14 GHz at every corner and crossing (the architecture's Lock margin section). On commit 4f7df4f the tuning_10g bench met this at tt, slow and fast and at four crossings, but not at fast_passives_high (ff, 1.89 V, 85 C, MIMs high). There code 0 reached down only to 4.8921 GHz and code 1 up only to 5.0908 GHz, so no code covered the window. The slow_cold_high crossing held by 0.4 MHz, with code 0 from 4.8558 GHz.

## Cause

Where the MIMs run high, each band MIM is larger, so a band step moves the frequency further, and the fixed coupling and centring MIMs take a larger share of the tank, so each code tunes over less. At fast_passives_high codes 0 and 1 overlapped by 199 MHz (code 1's top less code 0's bottom), less than the 280 MHz window. Where the MIMs run low the same pair overlapped by 400 to 437 MHz.

## Fix

The 5 GHz band step is now 3% of the tank instead of 4.5%. The band MIMs went from 9.35 and 13.25 um squares to 7.6 and 10.85 um, and their switches, sized for the same Q, from 150 and 295 um to 100 and 200 um. The centring pair went from 6.15 to 9.2 um squares (0.079 to 0.175 pF a side), which takes over the capacitance the band MIMs gave up and keeps code 1 near 5.00 GHz at tt and Vtune 0.9 V. The varactor is unchanged, so the tuning sensitivity is too. The step and the centring were chosen together from the tuning runs on 4f7df4f, by moving each code's measured ends by the capacitance that the new MIMs, switches and centring pair add at each corner's MIM and switch values. Among steps of 2.6 to 4.6%, each with the centring that keeps code 1 centred at tt, 2.6 to 3.1% gave the most room at the worst point (about 48 MHz beyond the window), and 4.5% with the centring alone about 12 MHz, with code 1 running near 5.04 GHz at tt. The bank sizing now prints each code's estimated range at every corner and crossing and the overlap of adjacent codes. Its estimate holds the core at its tt share and takes the varactor from its large-signal C-V, and it reads each overlap about 60 MHz wider than the bench does (348 against 282 MHz for codes 0 and 1 at fast_passives_high), so the step was set from the bench's ends.

Codes 0 and 1 now carry every corner and crossing. Codes 2 and 3 reach down to 4.44 GHz at tt instead of 4.33 GHz.

## Runs

The runs are `signoff sim signoff/slitone.toml tuning_10g --corner tt,slow,fast -j 2` and `signoff sim benches/crossings.toml tuning_10g --corner slow_cold_high,fast_hot_low,slow_hot,slow_passives_low,fast_passives_high -j 2`. Each row gives the code with most room and its ends (GHz), lowest at Vtune 1.6 V and highest at 0.2 V.

| Corner or crossing | 4f7df4f, 4.5% step | Room | addcb1c, 3% step | Room |
|---|---|---|---|---|
| tt | code 1, 4.6682 to 5.1932 | 53 MHz | code 1, 4.6812 to 5.2042 | 64 MHz |
| slow | code 0, 4.8401 to 5.3863 | 20 MHz | code 0, 4.7681 to 5.2926 | 92 MHz |
| fast | code 1, 4.7385 to 5.3091 | 122 MHz | code 1, 4.7514 to 5.3233 | 109 MHz |
| slow_cold_high | code 0, 4.8558 to 5.3933 | 0.4 MHz | code 0, 4.7814 to 5.2977 | 79 MHz |
| fast_hot_low | code 1, 4.7316 to 5.3052 | 128 MHz | code 1, 4.7451 to 5.3200 | 115 MHz |
| slow_hot | code 0, 4.7758 to 5.2702 | 84 MHz | code 0, 4.7099 to 5.1838 | 44 MHz |
| slow_passives_low | code 1, 4.7066 to 5.3044 | 153 MHz | code 1, 4.7285 to 5.3314 | 132 MHz |
| fast_passives_high | code 0, 4.8921 to 5.3793 | none, 32 MHz short | code 0, 4.8066 to 5.2725 | 53 MHz |

Room is the smaller of 4.86 GHz less the code's lowest frequency and its highest frequency less 5.14 GHz.

## Other 5 GHz rows

The smaller band MIMs and the larger centring pair leave the tank at code 1 nearly as it was, so the other 5 GHz rows moved little. These come from `signoff sim signoff/slitone.toml BENCH` on addcb1c, and the earlier figures from the sign-off run on 38c7489.

| Row | Limit | 38c7489 | addcb1c | Corner |
|---|---|---|---|---|
| main_10g_tt, selftest_10g | 4.90 to 5.10 GHz | 4.9879 GHz | 5.0057 GHz | tt |
| lock_low_10g, tuning_10g | at most 4.90 GHz | 4.840 GHz | 4.768 GHz | slow |
| lock_high_10g, tuning_10g | at least 5.10 GHz | 5.193 GHz | 5.204 GHz | tt |
| phase_noise_10g, estimate | at most -105 dBc/Hz | -108.97 dBc/Hz | -109.02 dBc/Hz | fast |
| phase_noise_10g_typical, estimate | at most -110 dBc/Hz | -110.84 dBc/Hz | -111.07 dBc/Hz | tt |
| power_10g | at most 25 mW | 22.27 mW | 22.29 mW | tt |
| settle_10g | at most 40 ns | 29.7 ns | 29.5 ns | slow |
| swing_10g | at least 1.0 Vpp | 2.46 Vpp | 2.52 Vpp | fast |
| pushing_10g | at most 100 MHz/V | 61.9 MHz/V | 51.8 MHz/V | slow |

The tuning sensitivity at code 1 and Vtune 0.9 V read 525.7 MHz/V at fast in the phase-noise run, against 523 MHz/V before.
