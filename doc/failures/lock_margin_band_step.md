# Lock margin short at the slow corners

The lock margin asks that some 2.5 GHz code cover 2.43 to 2.57 GHz at every corner and crossing, 20 MHz past each end of the lock range. In the clean-clone sign-off run on 38c7489, code 1 reached only 2.5635 GHz at slow, so lock_margin_high missed by 6.5 MHz. In the crossing runs on 62193fb no code covered even 2.45 to 2.55 GHz at slow_hot, where code 0 reached down to 2.4504 GHz and code 1 up to 2.5261 GHz.

## Cause

The band step was 4.5% of the tank (about 105 to 125 MHz between codes), while each code spans about 190 to 240 MHz over Vtune 0.2 to 1.6 V. Neighbouring codes then overlapped by about 76 to 100 MHz, less than the 140 MHz window, so a corner whose code 1 sat a little low fell between codes. The span cannot grow, since a larger varactor raises the tuning sensitivity and with it the bias noise term of the phase-noise estimate.

## Fix

The band step is now 2.1% of the tank (band 0 7.65 um MIMs with a 50 um switch, band 1 10.85 um with 100 um), about 45 to 60 MHz between codes, so that neighbouring codes overlap by 135 to 225 MHz, about the 140 MHz window or more. The smaller band MIMs and switches took about 0.25 pF from each tank side at code 1, so a centring MIM pair of 10.65 um squares (0.23 pF a side) in the bank gives it back, and code 1 runs where it did at tt. The core is unchanged.

With code 1 centred at tt, the slow corners (slow, slow_cold_high, slow_hot and fast_passives_high) all lock on code 0. Their room is set by code 0's span against the spread between slow_hot, which needs code 0 high, and slow_cold_high, which needs it low, so a larger or smaller step only moves the room from one to the other. The sizing (size_bank.py) prints each code's range at every corner and crossing from the bank's own capacitance, with the rest of the tank held at tt.

The tuning bench on 7b13f45 gave the ranges below, from `signoff sim signoff/slitone.toml tuning --corner tt,slow,fast -j 1` and `signoff sim benches/crossings.toml tuning --corner slow_cold_high,fast_hot_low,slow_hot,slow_passives_low,fast_passives_high -j 1`, with the core and bank extracted.

| Corner | Code | Range (GHz) | Room below 2.43 GHz | Room above 2.57 GHz |
|---|---|---|---|---|
| tt | 1 | 2.3736 to 2.5948 | 56.4 MHz | 24.8 MHz |
| slow | 0 | 2.4132 to 2.6128 | 16.8 MHz | 42.8 MHz |
| fast | 1 | 2.3910 to 2.6316 | 39.0 MHz | 61.6 MHz |
| slow_cold_high | 0 | 2.4180 to 2.6144 | 12.0 MHz | 44.4 MHz |
| fast_hot_low | 1 | 2.3883 to 2.6306 | 41.7 MHz | 60.6 MHz |
| slow_hot | 0 | 2.3865 to 2.5786 | 43.5 MHz | 8.6 MHz |
| slow_passives_low | 1 | 2.3827 to 2.6410 | 47.3 MHz | 71.0 MHz |
| fast_passives_high | 0 | 2.4169 to 2.6107 | 13.1 MHz | 40.7 MHz |

The phase-noise estimate at Vtune 0.9 V reads 193 MHz/V and -117.06 dBc/Hz at tt and 209 MHz/V and -115.72 dBc/Hz at fast, and the worst of the three tuning points at tt is -116.84 dBc/Hz, from `signoff sim signoff/slitone.toml phase_noise --corner tt,fast -j 1` on the same commit.

## Attempts

Each attempt ran `signoff sim signoff/slitone.toml tuning --corner tt,slow,fast` and `signoff sim benches/crossings.toml tuning` at the five crossings on the extracted core and bank. The first two were working states that are not in the history. The figure is the room past 2.43 and 2.57 GHz of the best code at its tightest corner.

| Band step, centring pair | Code 1 at tt | Tightest corner | Room |
|---|---|---|---|
| 4.5%, none (38c7489) | 2.376 to 2.597 GHz | slow, code 1 | -6.5 MHz |
| 1.6%, 0.21 pF | 2.4125 to 2.6395 GHz | slow_hot, code 0 (2.4148 to 2.6119 GHz) | 15.2 MHz |
| 1.9%, 0.25 pF | 2.3744 to 2.5958 GHz | slow_hot, code 0 (2.3806 to 2.5717 GHz) | 1.7 MHz |
| 2.1%, 0.22 pF (f14eac8) | 2.3797 to 2.6019 GHz | slow_cold_high, code 0 (2.4248 to 2.6222 GHz) | 5.2 MHz |
| 2.1%, 0.23 pF (7b13f45) | 2.3736 to 2.5948 GHz | slow_hot, code 0 (2.3865 to 2.5786 GHz) | 8.6 MHz |

The 1.6% step held the margin everywhere, but its code 1 ran about 40 MHz high at tt, near 2.54 GHz at Vtune 0.9 V, which leaves little room under main_tt's 2.55 GHz and raises the tuning sensitivity by about 5%, as the cube of the frequency, and with it the phase-noise estimate. The 1.9% step with code 1 re-centred left code 0 too low at slow_hot. The 2.1% step lifted code 0 against code 1, and 10 fF more centring then moved every range down by about 5 MHz, which shares the room between slow_cold_high and slow_hot.
