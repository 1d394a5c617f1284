# Slitone

Slitone is an LC VCO hard macro in SKY130 for the half-rate clock-and-data-recovery loop of an optical receiver, with a built-in frequency self-test, because a production tester cannot probe the clock. It has two cores. The 2.5 GHz core serves 5 Gb/s links and the 5 GHz core serves 10 Gb/s links, and a static pin, rate, selects one of them. In each core a PMOS cross-coupled pair drives a centre-tapped tank through a capacitive feedback divider, as in a Colpitts stage, so the drain swing can exceed the gate swing and the pair stays out of triode. Two sections of inversion-mode nfet_01v8 varactors, biased at different levels so that their C-V steps share the tuning range, tune each tank, and two static band pins switch MIM capacitors in whichever bank runs. A CML 2:1 mux buffer drives the CDR from the running tank. A divider chain feeds a small self-test counter, with a CML divide-by-2 prescaler switched in at rate 1, so that the counter sees 80 counts over its window in both modes.

```
 iref --> [bias] --vbp------> [vco_core] 2.5 GHz --outp/outn-----+
            |  \--vbp_10g--> [vco_core_10g] 5 GHz --outp_10g/outn_10g--+
            |   vgate, vvar, vvarlow, vplate, boost, boost_10g,    |     |
            |   vmid, ibuf, ipre, idiv                             |     |
            |  vtune, band[1:0] --> [vco_bank]  [vco_bank_10g]     |     |
 rate ------+----------------------------------------------> [cml_buffer] 2:1 mux --clkp/clkn--> CDR
                                                                         |
                                        [prescaler] /2 CML at rate 1, pass at rate 0 --divp/divn--> [divider] /2 CML, /4 TSPC
                                                                                                 | div8
                                  ref_clk, test_en, count_min/max --> [selftest logic] --> count, done, pass, fail
```

## Operation

You bias the macro by sinking 100 uA from iref and set rate low for a 5 Gb/s link or high for a 10 Gb/s link. The bias block mirrors iref into a copy that rate steers to the running core's own tail diode, while the idle core's tail line is held at vdd, so the idle core draws nothing. The running core's tail current (2.1 mA at 2.5 GHz, 5 mA at 5 GHz) alone sets its tank swing. The bias block also feeds the buffer, the prescaler and the divider, and makes the gate and varactor bias voltages from mirrored currents into resistors. Both tanks run with their centre taps at vss, so their outputs sit at 0 V DC. Frequency falls as vtune rises, and band code 1 (band1 low, band0 high) is the nominal band of both cores at the typical corner.

The buffer is a CML 2:1 mux with one input pair on each tank and shared loads, and rate steers its tail to the running core's pair, with 0.5 mA more at rate 1 so that the 5 GHz clock keeps its swing into the CDR. At rate 1 the prescaler divides the buffer's clock by two and its output stage drives the divider. At rate 0 the prescaler draws nothing, and a pass switch on its own coupling capacitors carries the buffer's clock straight to the divider. So div8 runs at f/8 at rate 0 and at f/16 at rate 1, and the self-test counts 80 over 256 ns at 2.5 GHz and at 5 GHz alike. The pin keeps its name div8 in both modes.

A self-timed pulse in the bias block brings the running band's bias nodes to their levels during power-up and holds its tank still until they are there. After a supply ramp of at most 20 ns the swing settles within 40 ns of the ramp's start. The varactor nodes then finish settling through their 1 Mohm resistors, so allow 10 us before you rely on the frequency to 0.2%, and 30 us after a slower ramp or before the first rate change. The datasheet's section Power-up gives the sequence. After a band change, allow 200 ns for the plates of the switches that turned off. After a rate change, the new core's swing settles within 40 ns, as the rate_up and rate_down rows below show.

For the self-test, you hold rst_n high, run ref_clk at 125 MHz, set count_min and count_max, and raise test_en. The logic clears its counter, counts div8 over 32 ref_clk cycles (256 ns, 80 counts at 2.5 GHz at rate 0 or at 5 GHz at rate 1), and raises done with pass or fail about 45 ref_clk cycles after test_en rose. Lower test_en to clear the result. The datasheet gives the whole procedure.

| Macro pin | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.71 to 1.89 V |
| iref | input | 100 uA bias reference, sunk by the environment |
| vtune | input | 0.2 to 1.6 V from the CDR loop filter |
| band1, band0 | input | static band select for the running core, code 1 is nominal at tt |
| rate | input | static link rate, low for 5 Gb/s (2.5 GHz core), high for 10 Gb/s (5 GHz core) |
| clkp, clkn | output | CML clock to the CDR, 2.5 GHz at rate 0 and 5 GHz at rate 1 |
| div8 | output | CMOS clock to the self-test logic, f/8 at rate 0 and f/16 at rate 1 |

The 5 GHz tank coil (1.6 nH differential, Q 10 at 5 GHz) and tail coil (Q 8 at 10 GHz) are assumptions of this design, since the specification gives only the 2.5 GHz coils. The 5 GHz core and bank and the prescaler are simulated from their schematics with estimated wire capacitors until they are drawn.

## Results

The latest sign-off run is the clean-clone run of .ci/run on commit 0cfa177, with an empty HOME and on two cores (taskset -c 0,1), from 10:48 to 11:49 UTC on 2026-12-26 (3627 s of wall time, 115 pytest cases passed). slitone.toml, divider.toml, vco_bank.toml and vco_core.toml each ended SIGNOFF PASS, with every row met at every corner and every planted fault caught. vco_core, vco_bank and divider were simulated extracted from their drawn layout, through Magic's netlists with parallel fingers merged (the Extracted netlists document). bias, cml_buffer, prescaler, vco_core_10g and vco_bank_10g were simulated from their schematics, the 5 GHz cells with estimated wire capacitors. The 5 GHz core and bank are drawn but stay out of sign-off, because drawn they run below their band (the datasheet's section Layout). The drawn cells are clean in Magic DRC and matched in netgen LVS. The start-up rows run the whole macro and are judged against a run of the same circuit from its operating point at the same corner, code and Vtune. The Slitone datasheet, in doc/, gives the figures at each corner.

The 2.5 GHz band (rate 0) and the whole macro:

| Row | Limit | Worst | Where | Source |
|---|---|---|---|---|
| lock_low, lowest frequency of the best band | at most 2.45 GHz | 2.414 GHz | slow | extracted core and bank |
| lock_high, highest frequency of the same band | at least 2.55 GHz | 2.596 GHz | tt | extracted core and bank |
| lock_margin_low, the same against the project's margin | at most 2.43 GHz | 2.414 GHz | slow | extracted core and bank |
| lock_margin_high | at least 2.57 GHz | 2.596 GHz | tt | extracted core and bank |
| settle, after a 10 ns supply ramp, against the steady swing | at most 40 ns | 34.6 ns | fast | extracted core and bank |
| settle_band_top, the same at code 0 and Vtune 0.2 V | at most 40 ns | 32.2 ns | slow | extracted core and bank |
| swing, final differential | at least 1.0 Vpp | 1.70 Vpp | fast | extracted core and bank |
| swing_band_top, the same at code 0 and Vtune 0.2 V | at least 1.0 Vpp | 1.98 Vpp | fast | extracted core and bank |
| count_match, self-test count against the tank frequency | at most 1 count | 0.263 | fast | extracted, logic in d_cosim |
| flag, pass and fail against count and limits | 0 | 0 | every corner | extracted, logic in d_cosim |
| overdrive, count of a 2.9 GHz sine against 92.8 | at most 1 count | 0.2 | every corner | extracted divider, logic in d_cosim |
| divide_mismatch, ratio at 2.9 GHz, 30 samples | 7.99 to 8.01 | 7.9998 | tt | extracted divider, schematic prescaler pass switch |
| dead_tank, late div8 edges after the input stops | 0 | 0 | every corner, 30 samples at tt | extracted divider |
| band_power_up and band_change, plate settling | at most 200 ns | 24 ns, 60 ns | fast, slow | extracted |
| pushing at Vtune 0.9 V | at most 100 MHz/V | 21.3 MHz/V | slow | extracted core and bank |
| phase_noise at 1 MHz, estimate | at most -105 dBc/Hz | -115.6 dBc/Hz | fast | Leeson estimate from .noise, .ac and transient, extracted |
| phase_noise_typical at 1 MHz, stretch, estimate | at most -112 dBc/Hz | -116.7 dBc/Hz | tt | Leeson estimate, extracted |
| power at tt, rate 0 | at most 25 mW | 11.63 mW | tt | extracted and schematic, whole circuit |
| main_tt, frequency at code 1, Vtune 0.9 V | 2.45 to 2.55 GHz | 2.5009 GHz | tt | extracted, whole circuit |
| model_agreement, model against transistors at Vtune 0.9 V, codes 1 and 2 | at most 1% | 0.380% | fast | model fitted on the extracted cells at the same corner |
| logic_bench, cases missed by the self-checking bench | 0 | 0 of 21 | tt | RTL in Icarus around the model with its tt fit |
| reset_test, output samples unknown after reset | 0 | 0 | tt | RTL in Icarus |
| routed, violations after detailed routing | 0 | 0 | slow and fast | stock OpenROAD flow, sky130_fd_sc_hd |
| setup_slack with a 5% derate | at least 0 ns | 0.38 ns | slow | stock OpenROAD flow |
| hold_slack with a 5% derate | at least 0 ns | 0.14 ns | fast | stock OpenROAD flow |
| ratio (divider.toml), divide bench at 2.9 GHz | 7.99 to 8.01 | 7.9999 | slow | extracted divider |
| lock_high (vco_bank.toml), highest frequency of the best band | at least 2.55 GHz | 2.608 GHz | tt | extracted bank, schematic core |
| swing (vco_core.toml), final differential | at least 1.0 Vpp | 2.02 Vpp | fast | extracted core, schematic bank |

The 10 Gb/s band (rate 1). Its rows are the project's own, with the specification's limits carried over to the 5 GHz band, and its 5 GHz core and bank and the prescaler are schematics:

| Row | Limit | Worst | Where | Source |
|---|---|---|---|---|
| lock_low_10g, lowest frequency of the best band | at most 4.90 GHz | 4.769 GHz | slow | schematic core and bank |
| lock_high_10g, highest frequency of the same band | at least 5.10 GHz | 5.205 GHz | tt | schematic core and bank |
| lock_margin_low_10g, the same against the project's margin | at most 4.86 GHz | 4.769 GHz | slow | schematic core and bank |
| lock_margin_high_10g | at least 5.14 GHz | 5.205 GHz | tt | schematic core and bank |
| settle_10g, after a 10 ns supply ramp at rate 1, against the steady swing | at most 40 ns | 29.5 ns | slow | schematic core and bank |
| swing_10g, final differential | at least 1.0 Vpp | 2.51 Vpp | fast | schematic core and bank |
| count_match_10g, self-test count against the tank frequency | at most 1 count | 0.690 | fast | whole circuit, logic in d_cosim |
| flag_10g, pass and fail against count and limits | 0 | 0 | every corner | whole circuit, logic in d_cosim |
| overdrive_10g, count of a 5.8 GHz sine against 92.8 | at most 1 count | 0.2 | every corner | schematic prescaler, extracted divider, logic in d_cosim |
| divide_10g, ratio at 5.8 GHz | 15.98 to 16.02 | 15.9992 | slow | schematic prescaler, extracted divider |
| divide_10g_mismatch, the same over 30 samples | 15.98 to 16.02 | 15.9993 | tt | schematic prescaler, extracted divider |
| dead_tank_10g_input, late div8 edges after the 5.8 GHz input stops | 0 | 0 | every corner, 30 samples at tt | schematic prescaler, extracted divider |
| clock_swing_10g, smaller side's CDR clock at 5.8 GHz | at least 0.3 V | 0.446 V | fast | schematic buffer and prescaler |
| pushing_10g at Vtune 0.9 V | at most 100 MHz/V | 52.2 MHz/V | slow | schematic core and bank |
| phase_noise_10g at 1 MHz, estimate | at most -105 dBc/Hz | -109.04 dBc/Hz | fast | Leeson estimate, schematic |
| phase_noise_10g_typical at 1 MHz, stretch, estimate | at most -110 dBc/Hz | -111.11 dBc/Hz | tt | Leeson estimate, schematic |
| power_10g at tt, rate 1 | at most 25 mW | 22.23 mW | tt | whole circuit |
| main_10g_tt, frequency at code 1, Vtune 0.9 V | 4.90 to 5.10 GHz | 5.0059 GHz | tt | whole circuit |
| rate_up, 5 GHz swing after rate rises while powered | at most 40 ns | 20.0 ns | fast | whole circuit |
| rate_down, 2.5 GHz swing after rate falls while powered | at most 40 ns | 20.7 ns | fast | whole circuit |
| dead_tank_10g_pass and dead_tank_10g_fail, self-test with the 5 GHz coil open | no pass, fail | fail, count 0 | every corner | whole circuit, logic in d_cosim |

Some margins are thin, and you should know them. The lock margin rows hold with 15.6 MHz to spare at slow, where code 0 is the best band, and at the crossings the least room is 9.5 MHz at slow_hot (the Slitone crossing runs document, runs on 0cfa177). The datasheet's section Lock margin and power gives both bands at every corner and crossing. The tank is held still until the power-up pulse ends, at 26.4 ns at slow, so settle reads 33.8 ns there and 34.6 ns at fast against 40. At the crossings the 2.5 GHz band settles within 38.5 ns at code 1, but at the weakest start (code 3, Vtune 1.6 V) it takes 41.2 ns at slow_hot and 42.6 ns at fast_passives_high, which stand in signoff/pending with the bias nodes that are not yet within 1% of their levels when the pulse ends. The 5 GHz phase-noise estimate at fast is set as much by the varactor bias noise through its 523 MHz/V tuning sensitivity as by the tank. Power at rate 0 is 11.63 mW at tt, since the prescaler is off at rate 0 and a pass switch carries the buffer's clock to the divider. The design goals of 11 and 10 mW are missed, and so is the phase-noise goal of -117 dBc/Hz (-115.6 at fast). The loaded Q goal is met (8.86 at tt). The misses stand in signoff/pending.

Five faults are planted as patches in tests/faults/, and each must fail its row in a copy of the project.

| Fault | Slip | Caught by |
|---|---|---|
| reference_diode_fingers | the bias block's reference diode drawn with eight fingers instead of two, so the tail carries a quarter of its current | swing |
| band0_mim_size | band 0's MIM pair drawn at band 1's size in the layout and the schematic alike, so the bands are no longer binary weighted | model_agreement |
| short_window | the self-test window timer reloaded one count short, 31 ref_clk cycles | logic_bench |
| open_gatep_via | a via left out of the core's drawn gate connection | LVS in signoff/vco_core.toml |
| prescaler_select | the rate lines swapped on the prescaler's pass switches and output cascodes, so at rate 1 the divider gets the buffer's 5.8 GHz clock straight | divide_10g |

## Building and checking

The project needs these tools on the machine: ngspice 45, Verilator, Icarus Verilog, Magic, netgen, Yosys with read_slang, OpenROAD with OpenROAD-flow-scripts in $FLOW_HOME, Python 3.11 with gdstk and matplotlib, and `signoff`, the sign-off command that judges every row of the specification and the drawn cells' DRC, LVS and extraction. `signoff` ends with one verdict line, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending with its reason.

Set up and run the main job with two commands:

```
make setup
make check
```

`make setup` installs the Python package with its test and layout dependencies. `make check` builds the gm/ID tables, sizes, cosim library, the drawn cells' GDS and their merged extracted netlists, runs pytest, and then runs `signoff run` on every configuration in signoff/: slitone.toml for the whole macro, and divider.toml, vco_core.toml and vco_bank.toml for the three drawn cells. `make sim` runs the typical self-test bench alone. `make flow` runs the stock OpenROAD flow on the self-test logic outside sign-off, `make plots` draws the datasheet's model plots from the last sign-off run, `make crossings` runs the crossing runs that CI does not run, `make drawn_10g` draws and extracts the 5 GHz core and bank and runs their own configurations in benches/ outside CI, `make powerup` runs the long, slow-ramp and crossing start-up runs of the Slitone power-up runs document (hours of CPU), and `make cost` prints the cost table below from the last sign-off run.

### Sign-off cost

One whole sign-off should stay within 90 CPU minutes of bench runs, so that CI finishes well inside its time on a machine with two cores. Each ngspice run is one thread, so the seconds of a run are its CPU seconds. The table gives each bench's seconds at each corner in the clean-clone run of .ci/run on 0cfa177 above, where signoff ran two simulations at a time on the two cores, with the largest number of MOS instances in any of its netlists. A run's seconds count from the start of its command, since signoff queues some runs before a core is free. `make cost` prints the table.

| Configuration | Bench | MOS | tt s | slow s | fast s | tt samples s |
|---|---|---|---|---|---|---|
| divider | divide | 71 | 7 | 10 | 10 | - |
| slitone | band_settle | 165 | 91 | 95 | 99 | - |
| slitone | dead_tank_10g | 236 | 61 | 47 | 67 | - |
| slitone | divide | 175 | 9 | 11 | 7 | 241 (30 runs) |
| slitone | divide_10g | 175 | 11 | 11 | 10 | 310 (30 runs) |
| slitone | flow | 0 | 105 | - | - | - |
| slitone | logic | 0 | 0 | - | - | - |
| slitone | model | 264 | 110 | 113 | 113 | - |
| slitone | overdrive | 175 | 33 | 30 | 29 | - |
| slitone | overdrive_10g | 175 | 52 | 64 | 49 | - |
| slitone | phase_noise | 165 | 82 | 83 | 82 | - |
| slitone | phase_noise_10g | 137 | 73 | 68 | 66 | - |
| slitone | pushing | 165 | 41 | 45 | 42 | - |
| slitone | pushing_10g | 137 | 37 | 37 | 35 | - |
| slitone | rate_change | 264 | 48 | 50 | 49 | - |
| slitone | reset | 0 | 0 | - | - | - |
| slitone | selftest | 264 | 229 | 236 | 220 | - |
| slitone | selftest_10g | 236 | 280 | 283 | 267 | - |
| slitone | startup | 264 | 64 | 57 | 58 | - |
| slitone | startup_10g | 137 | 44 | 40 | 41 | - |
| slitone | startup_band_top | 264 | 60 | 62 | 67 | - |
| slitone | tuning | 165 | 121 | 102 | 116 | - |
| slitone | tuning_10g | 137 | 124 | 100 | 112 | - |
| slitone, fault band0_mim_size | model | 264 | 103 | 105 | 100 | - |
| slitone, fault prescaler_select | divide_10g | 175 | 10 | 10 | 11 | - |
| slitone, fault reference_diode_fingers | startup | 264 | 93 | 90 | 48 | - |
| slitone, fault short_window | logic | 0 | 0 | - | - | - |
| vco_bank | tuning | 236 | 95 | 112 | 87 | - |
| vco_core | startup | 215 | 43 | 40 | 48 | - |

| Total of the run seconds | Seconds | CPU minutes |
|---|---|---|
| Benches, every configuration with its faults | 6311 | 105.2 |

The total of 105.2 CPU minutes misses the 90-minute budget by 911 s, and the whole CI job took 3627 s of wall time on its two cores, with nothing else running on the machine. The start-up benches now hold the whole macro, and the case at the top of code 0 runs at every corner, so the start-up runs (startup, startup_band_top, the reference_diode_fingers fault and vco_core.toml) came to 730 s, against 359 s in the clean-clone run on d91c9a4, which spent 97.1 CPU minutes in all. The whole-circuit self-tests take 1515 s, the divide benches' 30 mismatch samples 551 s, the tuning benches 675 s and 294 s more in vco_bank.toml, and the model bench 336 s and 308 s more under the band0_mim_size fault. The miss stands in signoff/pending as signoff_cost, and the failure note Sign-off over its CPU budget gives each cut and the cuts that were dropped.

The flow bench runs OpenROAD on one core. The logic, reset and short_window benches run in Icarus in under a second. The MOS counts are instances in the netlists that ngspice reads, so a merged group of fingers counts once.

| Folder | Contents |
|---|---|
| spice | the five blocks, the coil models and the top level |
| sizing | corner headers, gm/ID and delay tables, and the sizing scripts |
| benches | the ngspice benches and their shared environment, the Icarus logic bench and reset test with their runner, and the configurations of the runs outside CI |
| layout | the gdstk scripts that draw both cores, both banks and the divider into build/gds, each core and bank from its own table of sizes, and the device shapes that they share |
| rtl, mk | the self-test logic and its d_cosim build |
| model | the real-number SystemVerilog model, with its compare and sweep benches |
| flow | the stock OpenROAD flow's configuration, constraints and run script for the self-test logic |
| slitone | measurement, Leeson estimate and model-fit code, run after each bench, and the merge of extracted netlists |
| signoff | the sign-off configuration, the locked limits and the open items |
| tests | pytest, test cases and planted faults |
| doc | the datasheet, the design review, the extracted netlists and crossing runs, the notes on design failures, and the plot and cost scripts |

A figure in doc/ names the commit that its run was made on. Some of those commits were intermediate ones of this work that were later folded into one and are not in the history. Their changes are in the first later commit that is, such as 2fcbbec for 372b4e5, bf77d46, bbb429b, 38c7489, 2f8d46e and 1cb013d.
