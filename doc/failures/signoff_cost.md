# Sign-off over its CPU budget

One whole sign-off should cost at most 90 CPU minutes of bench runs. With the 10 Gb/s band in place, the clean-clone run of .ci/run on aa5d248, on two cores, spent 8455 s (140.9 CPU minutes) in its bench runs, and the CI job took 4719 s of wall time. The README's cost table gives every bench.

## Cause

The 10 Gb/s band doubled the benches of the whole macro. Its whole-circuit self-test is the dearest run of all, about 360 s a corner, because over the same 380 ns of power-up and window its 5 GHz tank took 142355 time points at tt, against 99617 for the 2.5 GHz self-test. Each whole-circuit deck also carries both cores, both banks and the drawn 2.5 GHz bank's 472 wiring capacitors, whichever core runs. The two divide benches run 30 mismatch samples each.

The seeded tank noise sets the solver's steps. A 40 ns tuning run takes about 18000 time points at either band with the noise over 10 ps samples, and about 3400 without the noise, but then it reads the 5 GHz tank 1.3% low. So the noise samples also hold the step that the frequency rows need, and a coarser sample is only open to benches whose rows do not rest on the absolute frequency.

## Attempts

The first three attempts held the tank noise over longer samples in dead_tank_10g (50 ps) and in selftest, selftest_10g, rate_change, startup, startup_10g and band_settle (20 ps). The cuts below came after them.

| Cut | Benches | Change |
|---|---|---|
| KLU | every transient deck without .noise | `.option klu`. The model bench now runs its .noise and .ac in a deck of their own on the default solver, since KLU leaves .noise empty and cannot be switched within a deck. |
| Idle bank from its schematic | tuning_10g, pushing_10g, phase_noise_10g, selftest_10g, dead_tank_10g | oscillator_10g.inc and macro_10g.inc hold a renamed copy of the 2.5 GHz bank's schematic (slitone/idle.py, built by make all) in place of the drawn bank's extracted netlist, which signoff would put in. |
| Latch noise over 20 ps, 8 ps steps | divide, divide_10g, and divide in divider.toml | The noise across the first latch is held over 20 ps at the density of 3 uA over 10 ps, and the largest step goes from 4 ps to 8 ps. |
| Tank noise over 20 ps | phase_noise, phase_noise_10g (transients), model | Same density. The model's fits and its compared runs take the same steps. |
| Tank noise over 40 ps | band_settle, rate_change | Same density, from 20 ps. |
| End at 370 ns | selftest, selftest_10g, dead_tank_10g, overdrive, overdrive_10g | done rises at 362.1 ns at every corner, so the run ends one ref_clk cycle later instead of at 380 ns. |

The idle bank reaches the running 5 GHz core only through vtune, vvar and the band pins, where its devices are the same in both netlists, and its tank does not oscillate. The schematic copy leaves out the drawn bank's wiring capacitors. The idle core stays as drawn, because its capacitance holds the idle tank's common mode, through which the idle varactors load vtune at the running tank's second harmonic.

Each bench ran with `signoff sim signoff/slitone.toml BENCH --corner tt,slow,fast --samples 0 -j 2` (and `--corner tt --samples 30` for the samples), on a6ef7ea before and on 1cb013d after, whose decks differ from the runs only in comments, on 2026-12-25 between 07:16 and 09:50 UTC. Other simulations shared the machine, and its load changed over those hours, so the seconds carry about 15% of scatter. Where a cut moves no figure, runs of both versions side by side give its share. KLU took 108 s against 127 s for tuning at tt, and 141 s against 158 s of analysis for selftest at tt, with the same figures to the last printed digit.

| Bench | Rows fed | Cuts | tt s | slow s | fast s | 30 samples s |
|---|---|---|---|---|---|---|
| selftest | count_match, flag, power, main_tt | KLU, 370 ns | 145, 145 | 144, 143 | 154, 145 | - |
| selftest_10g | count_match_10g, flag_10g, power_10g, main_10g_tt | KLU, idle bank, 370 ns | 244, 204 | 242, 206 | 236, 233 | - |
| model | model_agreement, and the fault band0_mim_size | KLU, noise 20 ps | 126, 64 | 127, 66 | 125, 68 | - |
| divide | dead_tank, dead_tank_mismatch, divide_mismatch, ratio | KLU, latch noise, 8 ps | 12, 6 | 12, 6 | 12, 6 | 364, 173 |
| divide_10g | divide_10g, dead_tank_10g_input, clock_swing_10g and their samples, and the fault prescaler_select | KLU, latch noise, 8 ps | 15, 7 | 13, 7 | 14, 7 | 440, 210 |
| tuning | lock_low, lock_high | KLU | 97, 91 | 98, 93 | 95, 97 | - |
| tuning in vco_bank.toml | lock_high | KLU | 90, 91 | 92, 90 | 89, 86 | - |
| tuning_10g | lock_low_10g, lock_high_10g | KLU, idle bank | 108, 82 | 107, 81 | 105, 76 | - |
| pushing | pushing | KLU | 25, 23 | 25, 23 | 24, 23 | - |
| pushing_10g | pushing_10g | KLU, idle bank | 27, 20 | 27, 20 | 26, 19 | - |
| phase_noise | phase_noise, phase_noise_typical | noise 20 ps | 117, 64 | 119, 67 | 113, 63 | - |
| phase_noise_10g | phase_noise_10g, phase_noise_10g_typical | idle bank, noise 20 ps | 128, 58 | 128, 58 | 122, 55 | - |
| band_settle | band_power_up, band_change | KLU, noise 40 ps | 81, 45 | 81, 47 | 82, 46 | - |
| rate_change | rate_up, rate_down | KLU, noise 40 ps | 50, 31 | 50, 30 | 48, 30 | - |
| dead_tank_10g | dead_tank_10g_pass, dead_tank_10g_fail | KLU, idle bank, 370 ns | 53, 43 | 41, 34 | 53, 42 | - |
| overdrive | overdrive | KLU, 370 ns | 34, 33 | 34, 33 | 28, 26 | - |
| overdrive_10g | overdrive_10g | KLU, 370 ns | 41, 38 | 47, 42 | 39, 36 | - |

Over these benches the runs came to 3544 s against 4976 s before. The rows' figures moved as follows, worst corner first and then each corner where a figure rests on one.

| Row | Limit | Before | After |
|---|---|---|---|
| lock_low, lock_high | at most 2.45, at least 2.55 GHz | 2.38831, 2.56073 | 2.38831, 2.56073 |
| lock_high (vco_bank.toml) | at least 2.55 GHz | 2.55445 | 2.55445 |
| lock_low_10g, lock_high_10g | at most 4.90, at least 5.10 GHz | 4.83625, 5.1981 | 4.83638, 5.19835 |
| main_tt at tt | 2.45 to 2.55 GHz | 2.4973 | 2.4973 |
| main_10g_tt at tt | 4.90 to 5.10 GHz | 4.9836 | 4.9843 |
| pushing | at most 100 MHz/V | 52.557 | 52.445 |
| pushing_10g | at most 100 MHz/V | 86.808 | 86.911 |
| model_agreement at tt, slow, fast | at most 1% | 0.4785, 0.479, 0.3748 | 0.4762, 0.4867, 0.3847 |
| count_match | at most 1 count | 0.558 | 0.442 |
| count_match_10g at tt, slow, fast | at most 1 count | 0.262, 0.394, 0.113 | 0.252, 0.374, 0.885 |
| power, power_10g at tt | at most 25 mW | 12.982, 22.143 | 12.982, 22.143 |
| overdrive, overdrive_10g | at most 1 count | 0.8, 0.2 | 0.2, 0.2 |
| divide_mismatch, 30 samples | 7.99 to 8.01 | 7.9997 to 8 | 7.9997 to 8 |
| divide_10g, divide_10g_mismatch | 15.98 to 16.02 | 15.9991, 15.999 to 16 | 15.9992, 15.999 to 16 |
| clock_swing_10g | at least 0.3 V | 0.4558 | 0.4536 |
| dead_tank, dead_tank_10g_input and their samples | 0 | 0 | 0 |
| phase_noise, phase_noise_10g | at most -105 dBc/Hz | -115.68, -108.95 | -115.65, -108.94 |
| band_power_up, band_change | at most 200 ns | 120, 120 | 122, 122 |
| rate_up, rate_down | at most 40 ns | 22.515, 24.236 | 20.973, 24.537 |
| flag, flag_10g, dead_tank_10g_pass and fail | 0, 0, 0 and 1 | met | met |

The frequency rows moved by 0.7 MHz at most (main_10g_tt), against margins of 11 MHz and more. The 5 GHz frequencies at Vtune 1.6 V moved by 0.8 MHz at most (4.6672 to 4.6678 GHz for code 1 at tt). The counts move by whole counts with the divider's phase at the window's opening, so count_match_10g at fast read 80 against 80.887 expected, where it read 81 before. The model's fits and compared runs now read every frequency about 0.1% low (code 1 at Vtune 0.9 V at tt, 2.4956 GHz against 2.4983 GHz), in both alike, so the agreement moved by 0.01 points. On copies with the planted faults, band0_mim_size still failed model_agreement at every corner (8.42% to 9.81%), and prescaler_select still left divide_10g unmeasured at every corner.

These were tried and dropped:

- Runs of 32 ns measured from 24 ns on, in the tuning, pushing and phase-noise benches, would save a fifth of their time. At slow the 2.5 GHz tank at Vtune 0.9 V still read 0.4 MHz low and 8 mV short of its swing over 24 to 32 ns, and at slow with code 0 and Vtune 0.2 V its cycle swing beat between 1.06 V and 3.1 V over about 6 ns through the whole run, so those windows are not steady.
- A noise source with a delay, trrandom(2 10p 38n 3u 0), gave no noise at all in ngspice 45, so the divide benches could not start their latch noise at the still phase that way. An 8 ps step with the noise still over 10 ps took 29258 time points against 16266 at 4 ps.
- Leaving the idle core out of the 5 GHz forms, as well as the idle bank's band switches, halved tuning_10g's analysis time but read code 1 at Vtune 1.6 V 5.1 MHz high and its swing 1.4% high. Without the band section it also dropped the 45 uA that the band 1 selector's divider takes from the supply, which power rests on. The 2.5 GHz benches gained too little from forms of the idle 5 GHz cells, which are schematics already, to keep one.
- The self-test with the noise over 40 ps ran 17% faster at tt, but read main_tt 1.7 MHz low. selftest_10g gained nothing from 40 ps noise or a 40 ps largest step, since its steps follow the 20 ps noise.
- Aiming band0_mim_size at a cheaper row would need a bench that fits every parameter of the model, because the model reads them all, and that bench is the model bench.

## Result

This stood open in signoff/pending as signoff_cost until the closing run below. Scaling each bench's seconds in the aa5d248 run by its ratio above, with the KLU share from the side-by-side runs where the load hid it, gives about 5520 s (92 CPU minutes) for every bench but the start-up benches, against the 4700 s that leaves room for them. With the start-up benches (281 s in that run, with the fault reference_diode_fingers and vco_core.toml) and their second run from the operating point, a whole sign-off comes to about 6000 to 6100 s, 100 CPU minutes. The largest items left are selftest_10g (about 960 s), the three tuning benches (1010 s), the model bench with its planted fault (740 s) and the self-test at rate 0 (555 s). A whole run must confirm these figures.

The whole run came after. The clean-clone run of .ci/run on 38c7489, on two cores from 11:35 to 12:39 UTC on 2026-12-25, spent 6743 s (112.4 CPU minutes) in its bench runs, and the CI job took 3784 s of wall time. The README's cost table gives every bench. Most benches took longer there than in the runs above (tuning 178 s at tt against 91 s, tuning in vco_bank.toml 167 s against 91 s, selftest 188 s against 145 s), two at a time on its two cores. The start-up benches with their fault and vco_core.toml took 519 s. So the budget is still missed by 22 CPU minutes, after the three attempts and the cuts above.

The clean-clone run of .ci/run on 372b4e5, on two cores from 14:28 to 15:39 UTC on 2026-12-25, spent 7516 s (125.3 CPU minutes) in its bench runs, and the CI job took 4231 s. The rate 1 benches grew with the prescaler's new output stage and pass switches, selftest_10g from 733 to 898 s over three corners and the 5 GHz divide samples from 306 to 469 s. No cut was tried in that work, so the budget stays missed, by 35 CPU minutes.

Three more cuts came after that run, in 00e1de9 and 50c61db.

| Cut | Benches | Change |
|---|---|---|
| One end of a band that cannot be best | tuning, tuning_10g, and tuning in vco_bank.toml from its own deck | The frequency falls with Vtune, so one end's room past its own edge of the lock range bounds the band's room. The deck reads each run's frequency over 30 cycles (60 at 5 GHz) and leaves out a band's second end when its first end leaves 0.2% less room than the best band so far. The post judges each band left out again from its own reading and refuses to print a range where one could beat the best band. The 2.5 GHz and 5 GHz decks run from code 00 and the 0.2 V end. vco_bank.toml, whose schematic core runs high so that code 11 is its best band, runs from code 11 and the 1.6 V end. |
| Phase-noise point from its side runs | phase_noise, phase_noise_10g | The frequency and swing at each tuning point are the means of the runs 50 mV each side, so each corner runs 6 transients instead of 9. |
| Flow on one core | flow | NUM_CORES=1, so the flow takes no core from a simulation that signoff runs beside it. |

`signoff sim signoff/slitone.toml BENCH --corner CORNER` on 00e1de9's decks, between 17:05 and 17:30 UTC on 2026-12-25, with other runs on the machine, gave the figures below. The tuning benches left out the 1.6 V runs of codes 2 and 3 at tt, slow and fast in both bands, and vco_bank.toml at tt left out the 0.2 V runs of codes 10, 01 and 00, so each runs 5 or 6 transients of 40 ns instead of 8. At fast they gave 2.38934 and 2.63008 GHz (lock_low and lock_high) and 4.75151 and 5.32386 GHz (the 5 GHz pair), and vco_bank.toml gave lock_high 2.60847 GHz at tt with all 8 runs and with 5.

| Row | Before | After |
|---|---|---|
| lock_low, lock_high at tt | 2.37189, 2.59318 GHz (2fcbbec's deck, 8 runs) | 2.37189, 2.59318 GHz (6 runs) |
| lock_low_10g, lock_high_10g at tt | not run | 4.68151, 5.20483 GHz (6 runs) |
| phase_noise_10g at tt | -111.12 dBc/Hz (2fcbbec's deck, run beside) | -111.12 dBc/Hz |
| phase_noise at tt | not run | -116.81 dBc/Hz |

The flow took 96 s on one core against 113 s on two in the run on 372b4e5.

The clean-clone run of .ci/run on f7d48d2, which held the phase-noise and flow cuts and the first form of the tuning cut (only the 1.6 V end left out, and not in vco_bank.toml), ran on two cores from 17:24 to 18:23 UTC on 2026-12-25, with up to three tuning runs of this work on other cores for about ten minutes of it. Every configuration ended SIGNOFF PASS, and the CI job took 3517 s of wall time. Its bench runs came to 6255 s as the table counted them then, from the command file of each run. signoff writes that file when it queues a run, and in the faults stage a run waited for a free core for up to 105 s before its command started (the band0_mim_size model bench at tt). From the creation of each command's log, when the run really starts, they came to 5989 s (99.8 CPU minutes), and 1a17315 makes `make cost` count so. By that count the budget was still missed, by about 10 CPU minutes.

Cuts that were weighed after that run and dropped:

- Tuning, phase-noise and pushing runs of 32 ns measured from 20 ns would save a fifth of those benches. Read again from the same runs of f7d48d2 over 20 to 32 ns, code 0 at Vtune 0.2 V at slow read 2.17 MHz low with 7% less swing, and the slow pushing points moved by 0.35 and 0.19 MHz, so those windows are still not steady.
- band_settle runs 250 and 240 ns, since judging a plate within 200 ns needs its final level after 200 ns.
- The divide samples cost 5 to 16 s each, most of it the transient. Their count of 30 is the specification's for the 2.5 GHz band, and the 5 GHz rows keep it.

## Closing run

The clean-clone run of .ci/run on 1a17315, which holds every cut above, ran on two cores from 18:27 to 19:18 UTC on 2026-12-25 with nothing else on the machine. Every configuration ended SIGNOFF PASS, the CI job took 3053 s of wall time, and its bench runs came to 5165 s, 86.1 CPU minutes, within the budget. The README's cost table gives every bench. The tuning cut of 50c61db saved about 250 s against the run on f7d48d2, vco_bank.toml's tuning going from 508 to 280 s. The rest of the 824 s between the two runs is scatter, since benches whose decks did not change ran 3 to 27% faster, and selftest 5% slower. So the margin of 3.9 CPU minutes is smaller than the scatter between two runs, and a larger block or a busier machine would take the run over again.

The clean-clone run of .ci/run on 65c1937, where the three tuning decks share one ngspice script and give the same figures, ran on two cores from 20:37 to 21:31 UTC on 2026-12-25. Python and Magic layout work of the next cells ran on other cores for most of it, with no ngspice. Every configuration ended SIGNOFF PASS, the CI job took 3200 s of wall time, and its bench runs came to 5398 s, 89.97 CPU minutes, within the budget by 2 s. Most benches ran 5 to 20% slower than in the run on 1a17315 with the same decks, and selftest 10% faster. The README's cost table now gives this run. A whole sign-off therefore lands between 86 and 90 CPU minutes on this machine, and any new bench needs a cut of the same size first.

The clean-clone run of .ci/run on 3f82cf7, which draws the 5 GHz cells outside sign-off and changes no circuit that sign-off simulates, ran on two cores from 22:43 to 23:37 UTC on 2026-12-25 with nothing else on the machine. Every configuration ended SIGNOFF PASS and the CI job took 3219 s of wall time, but its bench runs came to 5494 s, 91.6 CPU minutes, 94 s over the budget. Its figures agree with the run on 65c1937 within 0.3% (pushing_10g 52.10 against 51.99 MHz/V at slow, model_agreement 0.359 against 0.356% at tt). The clean-clone run on d91c9a4, whose Makefile draws the cells and runs the configurations through shared rules with the same commands, ran from 23:46 to 00:43 UTC with nothing else on the machine, ended SIGNOFF PASS everywhere after 3408 s of wall time, and spent 5827 s, 97.1 CPU minutes, with every bench 2 to 20% slower than on 3f82cf7. Four runs of the same sign-off thus came to 86.1, 89.97, 91.6 and 97.1 CPU minutes, so the budget lies within the scatter between runs and is not held. It stands in signoff/pending as signoff_cost again, with 86.1 CPU minutes as its best figure. A sign-off that holds it in every run needs a cut of about 15 CPU minutes, of which none of those weighed above was taken.

The start-up benches then took the whole macro as the top level wires it, and a second case at the top of code 0 joined them at every corner (the failure note Undamped amplitude loop at the top of code 0). The clean-clone run of .ci/run on 0cfa177 ran on two cores from 10:48 to 11:49 UTC on 2026-12-26 with nothing else on the machine, ended SIGNOFF PASS everywhere after 3627 s of wall time, and spent 6311 s, 105.2 CPU minutes. The start-up runs, with the reference_diode_fingers fault and vco_core.toml, came to 730 s of it, against 359 s on d91c9a4.
