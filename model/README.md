# Slitone real-number model

model/slitone.sv is a real-number SystemVerilog model of the Slitone tank, buffer and divider at one corner. It gives the tank frequency against Vtune, band code and supply, the clocks and div8, and the parameters of the Leeson phase-noise estimate. Every parameter comes from the model bench's own runs of the extracted core and bank at that corner, and the model bench checks the model against the transistors at Vtune 0.9 V, a point that no fit uses.

## Equations

The tank is the 3.6 nH coil in parallel with a capacitance to which the band bits and the varactors add:

```
C(vtune, code) = base_capacitance + band_step (2 band1 + band0)
                 + varactor_span / 2 (1 + tanh((vtune - varactor_centre) / varactor_width))
f = (1 + supply_pushing (vdd - supply_reference)) / (2 pi sqrt(inductance C))
```

The band law assumes binary weighting, so band1 switches in twice the capacitance of band0. The varactor law is a smooth step, and the capacitance is an effective value that also holds the pair, the wiring and the large-signal shift of the varactor under the swing. Frequency falls as vtune rises.

The Leeson estimate at an offset df is

```
L(df) = 10 log10[(2 F k T / Ps) (1 + (f / (2 QL df))^2) (1 + fc / df)],  Ps = (swing / 2)^2 / (2 Rp)
```

the same form that slitone/leeson.py uses. The model returns it from `phase_noise(offset)` and the tuning sensitivity df/dVtune from `tuning_sensitivity()`, both at its present inputs. Like every phase-noise figure of Slitone, it is an estimate.

| Port | Direction | Description |
|---|---|---|
| vdd | input, real | supply in V |
| vtune | input, real | tuning voltage in V |
| iref | input, real | sunk bias reference in A. Below iref_start the tank is dead |
| band1, band0 | input | band code |
| clkp, clkn | output | tank clock, complementary |
| div8 | output | clkp divided by 8 in the module divide_by_8, still while the tank is dead |
| frequency | output, real | tank frequency in Hz, 0 while the tank is dead |

The module divide_by_8 (clock in, div8 out) is in the same file, so your bench can also drive it from a clock of its own. div8 starts low and needs no reset.

## Parameters

The model reads its parameters at time 0 from the file that the plusarg +params=FILE names, one `name value` line each in SI units. It stops with $fatal when the plusarg or the file is missing, when a line is not a name and a number, when a name is missing, unknown or given twice, and when the divide ratio is not 8.

| Name | Unit | Source in the model bench at the corner |
|---|---|---|
| inductance | H | the tank coil model in spice/coils.spice, both halves in series, not fitted |
| base_capacitance, varactor_span, varactor_centre, varactor_width | F, F, V, V | 1/(inductance (2 pi f)^2) at code 1 fitted over Vtune 0.2, 0.5, 0.7, 1.1, 1.3 and 1.6 V, less one band step |
| band_step | F | code 1 against code 0 at Vtune 0.5 V, code 0 taken at the corner's supply between its two supply runs |
| supply_reference, supply_pushing | V, 1/V | code 0 at Vtune 0.5 V at 1.71 and 1.89 V, as a share of the frequency per volt |
| divide_ratio | | tank cycles per div8 cycle at code 1 and Vtune 0.9 V |
| swing | Vpp | differential swing in the same run |
| tank_resistance, loaded_q | ohm, | .ac sweep of the tank at code 1 and Vtune 0.9 V with the pair's sources shorted |
| noise_factor, flicker_corner | , Hz | .noise at code 1 and Vtune 0.9 V, read as the phase_noise bench reads it |
| temperature | K | the corner's temperature |
| iref_start | A | not simulated, see below |

The start threshold iref_start is an estimate, not a simulation. It is 100 uA over the small-signal loop gain that the core sizing prints for the corner with the pair's gds and its loading (1.73 at tt, 2.24 at slow, 1.34 at fast). That takes gm in proportion to current, and gm/ID rises as the current falls, so the true threshold lies at or below it. Start-up time is not modelled either. The tank runs as soon as iref reaches the threshold.

## Model bench

The bench `model` in signoff/slitone.toml runs `python3 -m slitone.model_bench` once for each corner. It writes two ngspice decks through the corner's header and netlist, with vco_core, vco_bank and divider extracted and the other blocks from their schematics. The first holds the oscillator of benches/oscillator.inc, without the divider, which the buffer isolates from the tank. It runs the eight fit and supply transients and ends with the .noise and .ac runs at Vtune 0.9 V. The second holds the whole macro of benches/macro.inc and runs the two compared transients at Vtune 0.9 V, where div8 gives the divide ratio. Each transient starts from the operating point and lasts 32 ns (38 ns for code 1 at Vtune 0.9 V, to count div8), and the tank frequency is read from zero crossings between 24 and 32 ns, because at fast the slowest run reaches its full swing near 22 ns. A single transient that steps vtune reads high, as the design failure note "Stepped tuning voltage leaves the varactor nodes off their bias" records. At tt the split deck took 108 s against 183 s for one macro deck of all ten runs, in `signoff sim signoff/slitone.toml model --corner tt` on 2026-12-24, and model_agreement moved from 0.434% to 0.344%.

| Run | Code | Vtune (V) | Supply | Use |
|---|---|---|---|---|
| fit | 1 | 0.2, 0.5, 0.7, 1.1, 1.3, 1.6 | corner | varactor law |
| supply ends | 0 | 0.5 | 1.71 and 1.89 V | band step and supply term |
| compare | 1, 2 | 0.9 | corner | the figure, divide ratio and swing |

The fit is slitone/tank.py. The bench writes slitone.params into the run folder only, runs model/compare.sv around the model in Icarus, checks that the model's frequency follows its equations and that div8 runs at f/8 and stops with iref at 0, and prints the fit and the phase-noise parameters. model.f_mid_error_pct is the larger of the model's errors against the transistors at codes 1 and 2 and Vtune 0.9 V, in absolute percent. Code 2 is never simulated for the fit, so it checks the binary band law. The row model_agreement holds it to at most 1%.

To run the bench at one corner while you work:

```
signoff sim signoff/slitone.toml model --corner tt --out /tmp/model/tt
```

To use the model in a bench of your own, compile it with `iverilog -g2012 your_bench.sv model/slitone.sv` and run `vvp -n` with +params= set to a slitone.params that the model bench wrote. It also builds and runs in Verilator 5 with `--binary --timing -Wno-ZERODLY`, because the clock delay is computed at run time.

## Results

The figures below come from the model bench in the clean-clone run of .ci/run on commit 53ac14a, on two cores from 21:06 to 21:39 UTC on 2026-12-24, with vco_core, vco_bank and divider extracted from their drawn layout through Magic's netlists with parallel fingers merged, and the other blocks from their schematics. The bench took 81 to 99 s a corner.

| Figure | tt | slow | fast |
|---|---|---|---|
| Code 1 at Vtune 0.9 V, transistors (GHz) | 2.50102 | 2.47924 | 2.52116 |
| Code 1 at Vtune 0.9 V, model (GHz) | 2.50123 | 2.48026 | 2.52188 |
| Code 2 at Vtune 0.9 V, transistors (GHz) | 2.39502 | 2.36510 | 2.42880 |
| Code 2 at Vtune 0.9 V, model (GHz) | 2.40327 | 2.37445 | 2.43444 |
| model.f_mid_error_pct, at most 1 (%) | 0.345 | 0.395 | 0.232 |
| Fit residual (%) | 0.087 | 0.102 | 0.061 |
| band_step (pF) | 0.0936 | 0.1042 | 0.0809 |
| Supply pushing at code 1, Vtune 0.9 V, from the code 0 term (MHz/V) | 13.5 | 14.5 | 10.0 |
| Divide ratio | 8 | 8 | 8 |
| Swing (Vpp) | 1.80 | 1.80 | 1.70 |
| Tank resistance (ohm) | 504 | 479 | 521 |
| Loaded Q | 8.85 | 8.61 | 9.03 |
| Noise factor | 4.33 | 4.45 | 4.40 |
| Flicker corner (MHz) | 0.46 | 0.64 | 0.32 |
| Tuning sensitivity, model (MHz/V) | -186 | -174 | -199 |
| Leeson term at 1 MHz, model estimate (dBc/Hz) | -118.85 | -119.35 | -117.93 |
| iref_start, estimate (uA) | 57.8 | 44.6 | 74.6 |

The binary band law is the largest error. The model runs under 0.05% high at code 1 and 0.23 to 0.40% high at code 2, so band 1 is a little more than twice band 0 in the drawn bank. The varactor is now two sections whose C-V steps lie in the two halves of the range, and one smooth step fits their sum within 0.11% at the fit points. The supply term is taken at code 0 and Vtune 0.5 V, so it gives less than the pushing bench measures at Vtune 0.9 V. That moves the model by under 0.1% over the supply range. The Leeson term leaves out the bias modulation that the phase_noise bench adds, so it is not the phase-noise figure of the datasheet.

Each transient starts from the operating point, so the tank must start before it is measured. With the 2.1 mA tail the slowest start, at fast, reaches full swing near 22 ns, and the bench's earlier windows (12 to 20 ns, and div8 from 10 ns) read the fast corner during start-up, 0.96% off at code 2. The windows now begin at 24 ns and 20 ns, as the design failure note "Model bench measured the tank while it started" records.

tests/cases/slitone_tt.params is the parameter file of the tt run above, as slitone.model_bench wrote it with one comment line added, for benches that run the model with no corner. The model skips lines that begin with #.

The planted fault in tests/faults/band0_mim_size.patch draws the band 0 MIM pair at the size of band 1, in the layout script and the schematic alike, so LVS still matches. Both bits then switch the same capacitance, and the model, which doubles the code 1 step for band 1, runs a whole band step below the transistors at code 2.

The fault check of the same clean-clone run applied that patch to a copy of the project, ran `make layout` and the model bench there from 21:32 to 21:36 UTC, and gave these results. The row model_agreement fails at every corner.

| Figure | tt | slow | fast |
|---|---|---|---|
| Code 2 at Vtune 0.9 V, transistors (GHz) | 2.38463 | 2.35486 | 2.41849 |
| Code 2 at Vtune 0.9 V, model (GHz) | 2.16576 | 2.12332 | 2.21464 |
| model.f_mid_error_pct (%) | 9.18 | 9.83 | 8.43 |
