# Phase-noise goal missed at fast

The goal was an estimate of at most -117 dBc/Hz at the worst corner, with the peak tuning sensitivity at most 250 MHz/V, loaded Q at least 8 at tt and total power at most 10 mW at tt. On commit f28f947 the estimate was -113.2 dBc/Hz at fast and Vtune 0.9 V, a Leeson term of -117.2 and a bias-modulation term of -115.3 from -379 MHz/V (extracted).

## Attempts

Attempts 1 to 3 ran the phase_noise deck outside sign-off on 2026-12-24 between 15:08 and 15:30 UTC, at fast, on the schematics with the drawn cells' extracted wiring of f28f947 added as lumped capacitors. That deck reads about 1.2 dB worse in the Leeson term than the extracted cells, so compare its figures with each other only.

| Attempt | Change | Leeson (dBc/Hz) | Sensitivity at 0.9 V (MHz/V) | Bias term (dBc/Hz) | Estimate (dBc/Hz) |
|---|---|---|---|---|---|
| start | f28f947 as it was | -116.0 | -439 | -114.0 | -111.9 |
| 1 | loading resistor removed, tail at 3.0 mA | -118.2 | -367 | -115.6 | -113.7 |
| 1 | loading resistor removed, tail at 2.4 mA | -117.2 | -436 | -114.1 | -112.4 |
| 2 | two 90 um varactor sections at 0.3 and 0.9 V, tail 2.4 mA | -117.4 | -301 | -116.5 | -114.0 |
| 3 | sections at 0.16 and 0.85 V from a divider on vvar, 80 um, tail 2.1 mA | -116.6 | -256 | -118.0 | -114.2 |
| 3 | the same with 70 um sections | -116.7 | -240 | -118.5 | -114.5 |

At 3.0 mA the tail gave 2.13 Vpp at fast, which puts slow above the 2.2 Vpp top of the swing window, and 11.4 mW. The power goal leaves about 2.1 mA for the tail, and the Leeson term falls by about 1.6 dB for each mA taken off it. A divider ratio of 0.9 instead of 0.85 gained 0.25 dB at 2.1 mA.

## Result

The design keeps 2.1 mA, no loading resistor, n = 0.85, and two 65.8 um varactor sections at 0.16 and 0.85 V at tt. These figures come from `signoff sim signoff/slitone.toml phase_noise --corner tt,slow,fast -j 2` on commit 6e55a75 (a working commit that is not in the history) (vco_core and vco_bank extracted), 15:45 to 16:09 UTC.

| Figure at Vtune 0.9 V | tt | slow | fast |
|---|---|---|---|
| Loaded Q | 8.81 | 8.57 | 8.98 |
| Swing (Vpp) | 1.81 | 1.84 | 1.71 |
| Tuning sensitivity (MHz/V) | -193 | -179 | -202 |
| Leeson term (dBc/Hz) | -118.9 | -119.5 | -118.0 |
| Bias-modulation term (dBc/Hz) | -122.0 | -124.3 | -120.1 |
| Estimate, worst of 0.2, 0.9 and 1.6 V (dBc/Hz) | -117.2 | -117.9 | -115.9 |

The other goals are met on the extracted cells. `signoff sim signoff/slitone.toml selftest --corner tt -j 1` on commit 6e55a75 (16:21 to 16:41 UTC) gave 9.85 mW in test mode and code 1 at 2.501 GHz. Transients at fast on the same netlists, at Vtune 0.4 to 1.4 V in 0.1 V steps beside the phase_noise run's three points, gave at most 202 MHz/V, at Vtune 0.9 V.

The worst estimate is -115.9 dBc/Hz at fast, 1.1 dB short of the goal and 2.7 dB better than before. The Leeson term alone at fast is -118.0, so the goal needs both a stronger tail, which the power goal forbids, and a bias term near -123 dBc/Hz. Each 1 Mohm varactor node now carries only its own section's varactor beside its coupling MIM, and its noise at 1 MHz at fast is 5.3 nV/rtHz in that run, against 4.6 nV/rtHz for the single varactor's node in the start row's deck. The estimate applies the whole tuning sensitivity to the high section's nodes alone, which, with equal node noise in both sections, bounds their share from above.
