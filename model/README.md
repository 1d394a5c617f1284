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

The start threshold iref_start is an estimate, not a simulation. It is 100 uA over the small-signal loop gain that the core sizing prints for the corner with the pair's gds and its loading (1.89 at tt, 2.47 at slow, 1.44 at fast). That takes gm in proportion to current, and gm/ID rises as the current falls, so the true threshold lies at or below it. Start-up time is not modelled either. The tank runs as soon as iref reaches the threshold.

## Model bench

The bench `model` in signoff/slitone.toml runs `python3 -m slitone.model_bench` once for each corner. It writes one ngspice deck through the corner's header and netlist, with vco_core and vco_bank extracted and the other blocks from their schematics, in the environment of benches/macro.inc. Each of the ten transients starts from the operating point and lasts 20 ns (26 ns for code 1 at Vtune 0.9 V, to count div8), and the tank frequency is read from zero crossings between 12 and 20 ns. A single transient that steps vtune reads high, as the design failure note "Stepped tuning voltage leaves the varactor nodes off their bias" records. The deck ends with the .noise and .ac runs at Vtune 0.9 V.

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

The runs below are `signoff sim signoff/slitone.toml model --corner CORNER`, run on commit d1f9af1 on 2026-12-24 between 06:56 and 07:11 UTC, with vco_core and vco_bank extracted from their drawn layout and the other blocks from their schematics. The wall time is that of one bench at one corner, one ngspice thread, while other jobs shared the machine.

| Figure | tt | slow | fast |
|---|---|---|---|
| Code 1 at Vtune 0.9 V, transistors (GHz) | 2.50039 | 2.49731 | 2.49378 |
| Code 1 at Vtune 0.9 V, model (GHz) | 2.49869 | 2.50083 | 2.49094 |
| Code 2 at Vtune 0.9 V, transistors (GHz) | 2.39688 | 2.39039 | 2.40536 |
| Code 2 at Vtune 0.9 V, model (GHz) | 2.40504 | 2.39255 | 2.40917 |
| model.f_mid_error_pct, at most 1 (%) | 0.341 | 0.141 | 0.158 |
| Worst error at the fit points (%) | 0.125 | 0.063 | 0.122 |
| band_step (pF) | 0.0895 | 0.1041 | 0.0783 |
| Supply pushing at code 1, Vtune 0.9 V, from the code 0 term (MHz/V) | 11.5 | 13.5 | 9.6 |
| Divide ratio | 8 | 8 | 8 |
| Swing (Vpp) | 2.04 | 2.13 | 1.85 |
| Tank resistance (ohm) | 410 | 413 | 399 |
| Loaded Q | 7.16 | 7.20 | 7.04 |
| Noise factor | 4.77 | 5.13 | 4.60 |
| Flicker corner (MHz) | 0.57 | 0.82 | 0.40 |
| Tuning sensitivity, model (MHz/V) | -372 | -290 | -390 |
| Leeson term at 1 MHz, model estimate (dBc/Hz) | -118.3 | -118.8 | -117.3 |
| iref_start, estimate (uA) | 52.9 | 40.5 | 69.4 |
| Wall time of the bench | 6 min 1 s | 6 min 16 s | 5 min 39 s |

The binary band law is the largest error. At tt the transistors' capacitance step from code 1 to code 2 at Vtune 0.9 V is 11% larger than the band 0 step that the model takes at Vtune 0.5 V, so the model runs 0.34% high at code 2. The supply term is taken at code 0 and Vtune 0.5 V, where the varactor is flat, so it gives about half the 21.7 MHz/V that the pushing bench measures at Vtune 0.9 V. That moves the model by under 0.1% over the supply range. The Leeson term leaves out the bias modulation that the phase_noise bench adds, so it is not the phase-noise figure of the datasheet.

tests/cases/slitone_tt.params is the parameter file of the tt run above, as slitone.model_bench wrote it with one comment line added, for benches that run the model with no corner. The model skips lines that begin with #.

The planted fault in tests/faults/band0_mim_size.patch draws the band 0 MIM pair at the size of band 1, in the layout script and the schematic alike, so LVS still matches. Both bits then switch the same capacitance, and the model, which doubles the code 1 step for band 1, runs a whole band step below the transistors at code 2.

`signoff sim signoff/slitone.toml model` at each corner, on a copy of the project at commit d1f9af1 with that patch applied and `make layout` run, gave these results on 2026-12-24 between 06:49 and 07:20 UTC. The row model_agreement fails at every corner.

| Figure | tt | slow | fast |
|---|---|---|---|
| Code 2 at Vtune 0.9 V, transistors (GHz) | 2.38727 | 2.38117 | 2.39543 |
| Code 2 at Vtune 0.9 V, model (GHz) | 2.17119 | 2.14698 | 2.19287 |
| model.f_mid_error_pct (%) | 9.05 | 9.84 | 8.46 |
