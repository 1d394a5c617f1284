# Sign-off over its CPU budget

One whole sign-off should cost at most 90 CPU minutes of bench runs. With the 10 Gb/s band in place, the clean-clone run of .ci/run on aa5d248, on two cores, spent 8455 s (140.9 CPU minutes) in its bench runs, and the CI job took 4719 s of wall time. The README's cost table gives every bench.

## Cause

The 10 Gb/s band doubled the benches of the whole macro. Its whole-circuit self-test is the dearest run of all, about 360 s a corner, because over the same 380 ns of power-up and window its 5 GHz tank took 142355 time points at tt, against 99617 for the 2.5 GHz self-test. Each whole-circuit deck also carries both cores, both banks and the drawn 2.5 GHz bank's 472 wiring capacitors, whichever core runs. The two divide benches run 30 mismatch samples each.

## Attempts

Each attempt held the seeded tank noise source over a longer sample, so that ngspice breaks its time axis less often. None of them touches a bench whose row rests on an absolute frequency, because a coarser step reads an LC tank's frequency low (the failure note 5 GHz tuning bench over its time). The seconds were measured with `signoff sim` at tt on this machine while other simulations shared it, so they compare only with each other, and their logs were not kept.

| Attempt | Change | Seconds at tt, before and after |
|---|---|---|
| 1 | dead_tank_10g, noise held over 50 ps, since its tank is open and only the prescaler's stillness is judged | 280, 85 |
| 2 | selftest, selftest_10g and rate_change, noise held over 20 ps (noise_step in the macro environment) | 409, 246 and 475, 318 and 142, 84 |
| 3 | startup, startup_10g and band_settle, noise held over 20 ps | 52, 25 and 192, 115 |

A run of every configuration with -j 7 before these changes, on a machine that other runs shared, spent 163.7 CPU minutes. The clean-clone run after them spent 140.9.

## Result

Open, in signoff/pending as signoff_cost with its figure. What is left to cut is the self-tests' power-up, the idle cells that each whole-circuit deck carries, the mismatch samples' run length and the model bench, and each of those touches what a row judges, so each needs its own run against the rows it feeds.
