# Slitone datasheet

Slitone is an LC VCO hard macro in SKY130 with a built-in frequency self-test, for the half-rate CDR of a 5 Gb/s or a 10 Gb/s optical receiver. It has a 2.5 GHz core and a 5 GHz core, and the static pin rate selects one of them. In each core a PMOS cross-coupled pair with a C1/C2 capacitive feedback divider drives a centre-tapped tank (3.6 nH at 2.5 GHz, 1.6 nH at 5 GHz), which two sections of inversion-mode nfet_01v8 varactors and two switched MIM bands tune. Each tail current source has a capacitor to vdd (2.5 pF at 2.5 GHz, 6 pF at 5 GHz) and a series tail coil resonant near twice the tank frequency, and its current (2.1 mA at 2.5 GHz, 5 mA at 5 GHz) alone sets the tank swing. A CML 2:1 mux buffer drives the CDR clock pins from the running tank. At rate 1 a CML divide-by-2 prescaler drives the divider, and at rate 0 the prescaler is off and a pass switch carries the buffer's clock to the divider. A CML divide-by-2 and two TSPC divide-by-2 stages then give div8 for the self-test counter.

Every figure below comes from the clean-clone run of .ci/run on commit 0cfa177, on two cores from 10:48 to 11:49 UTC on 2026-12-26, unless the text says otherwise. In that run vco_core, vco_bank and divider were simulated extracted from their drawn layout (capacitance only, so the tank and tail coils are the off-core coil models), through Magic's netlists with parallel fingers merged, and bias, cml_buffer, prescaler, vco_core_10g and vco_bank_10g from their SPICE schematics, the 5 GHz cells with estimated wire capacitors. Corners are tt (1.8 V, 27 C), slow (ss, 1.71 V, -40 C, resistors and capacitors high) and fast (ff, 1.89 V, 85 C, resistors and capacitors low).

## Pins

| Pin | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.71 to 1.89 V |
| iref | input | 100 uA bias reference, sunk by the environment. The pin sits at 0.456 V at tt, 0.269 V at slow and 0.639 V at fast, so the sink must comply down to 0.27 V |
| vtune | input | 0.2 to 1.6 V from the CDR loop filter |
| band1, band0 | input | static band select for the running core, CMOS levels, code 1 (band1 low, band0 high) is nominal at tt |
| rate | input | static link rate, CMOS levels, low for 5 Gb/s (2.5 GHz core), high for 10 Gb/s (5 GHz core) |
| clkp, clkn | output | CML clock to the CDR, 2.5 GHz at rate 0 and 5 GHz at rate 1, up to 50 fF each |
| div8 | output | CMOS clock to the self-test logic, f/8 at rate 0 and f/16 at rate 1 |

| Self-test logic pin | Direction | Description |
|---|---|---|
| ref_clk | input | 125 MHz tester reference, which sets the 256 ns window |
| rst_n | input | asynchronous reset, active low |
| test_en | input | starts one measurement when it rises, clears the result when it falls |
| count_min[7:0], count_max[7:0] | input | pass limits, inclusive |
| count[7:0], done, pass, fail | output | result, held until test_en falls |

## Normal operation

Sink 100 uA from iref, set rate for the link and drive vtune from the loop filter. Frequency falls as vtune rises. At rate 0 choose the band code whose range covers 2.45 to 2.55 GHz at the die's corner, and at rate 1 the code whose range covers 4.90 to 5.10 GHz. Code 1 covers 2.43 to 2.57 GHz, the lock range with 20 MHz to spare at each end, at tt and fast, and code 0 at slow and at the slow crossings. This section describes the 2.5 GHz core, and the 10 Gb/s mode section the 5 GHz core.

The bias block mirrors iref into a copy that rate steers to the running core's own tail diode, and holds the idle core's tail line at vdd, so the idle core draws no current. The buffer is a CML 2:1 mux with one input pair on each tank and shared loads, and rate steers its tail to the running core's pair. Change rate only with the CDR out of lock. The new core's swing settles within 40 ns of the change (the rate_change bench), and its varactor and band bias is shared with the idle core, so it is already settled once 30 us have passed since power-up.

The varactor is two sections. The high section's source and drain sit at vvar (0.85 V at tt) and the low section's at 0.16 V, from a divider on vvar inside the bank, so their C-V steps lie in the upper and lower halves of the tuning range and the tuning sensitivity stays near 200 MHz/V at mid-range instead of peaking near 380 MHz/V. Both nodes are biased through 1 Mohm, with a time constant of about 5 us, so the bias block drives them during power-up, as the section Power-up describes.

The plates of a band switch that is off are held near half the supply by a small inverter on vdd that drives a 20 kohm over 20 kohm res_high_po divider, so no switch oxide sees more than 1.39 V. During power-up the bias block drives their level too, so they settle within 24 ns of a 10 ns supply ramp, at fast, and within 60 ns of a band change, at slow. Wait 200 ns after you change the band pins before you rely on the frequency, and change them only with the CDR out of lock.

![Tuning curves of every band code at each corner, from the model](tuning_curves_model.png)

The curves come from the real-number model, fitted by the model bench on the extracted core and bank at each corner in the run named at the top, and swept by `make plots` in that run's clone (doc/plot_model.py, which also writes the data to doc/tuning_curves_model.csv). The grey band is 2.45 to 2.55 GHz. In the run named at the top the model agrees with the transistors at Vtune 0.9 V within 0.38% at tt, 0.30% at slow and 0.38% at fast, at codes 1 and 2. Most of that is the model's binary band law, since band 1 is a little more than twice band 0 in the drawn bank. The tuning bench's end points on the extracted cells are in the table below, and at tt they are 2.420 to 2.648 GHz for code 0 and 2.374 to 2.596 GHz for code 1, while code 2 tops out at 2.540 GHz and code 3 at 2.492 GHz. The bench leaves out the 1.6 V ends of codes that cannot be the best band, and the curves above give them.

| Figure | tt | slow | fast | Limit | Source |
|---|---|---|---|---|---|
| Best band code | 1 | 0 | 1 | | extracted |
| Lowest frequency of the best band, Vtune 1.6 V (GHz) | 2.374 | 2.414 | 2.390 | at most 2.45, margin 2.43 | extracted |
| Highest frequency of the best band, Vtune 0.2 V (GHz) | 2.596 | 2.617 | 2.633 | at least 2.55, margin 2.57 | extracted |
| Room of the best band past 2.43 and 2.57 GHz (MHz) | 25.8 | 15.6 | 40.1 | at least 0 | extracted |
| Frequency at code 1, Vtune 0.9 V, whole circuit (GHz) | 2.5009 | 2.4753 | 2.5230 | 2.45 to 2.55 at tt | extracted |
| Settling after a 10 ns supply ramp, against the steady swing (ns) | 32.9 | 33.8 | 34.6 | at most 40 | extracted |
| The same at code 0, Vtune 0.2 V (ns) | 30.8 | 32.2 | 31.4 | at most 40 | extracted |
| Final differential swing (Vpp) | 1.78 | 1.74 | 1.70 | at least 1.0 | extracted |
| The same at code 0, Vtune 0.2 V (Vpp) | 2.07 | 1.99 | 1.98 | at least 1.0 | extracted |
| Supply pushing at Vtune 0.9 V (MHz/V) | 12.1 | 21.3 | 12.3 | at most 100 | extracted |
| Total power in test mode at rate 0 (mW) | 11.63 | 10.62 | 12.63 | at most 25 at tt | extracted and schematic |
| Largest off band-switch oxide voltage (V) | 1.22 | 1.17 | 1.25 | | extracted |
| Band plate settling after power-up, band change (ns) | 14, 52 | 16, 60 | 24, 42 | at most 200 | extracted |
| Clock swing on clkp, 1.0 Vpp input at 2.9 GHz (V) | 0.43 | 0.45 | 0.42 | | extracted divider |
| Clock swing at the divider's input, the smaller side (V) | 0.37 | 0.40 | 0.35 | | extracted divider |
| Duty-cycle error of clkp - clkn at 2.9 GHz (%) | 0.095 | 0.092 | 0.090 | | extracted divider |
| Supply current of bias, buffer, prescaler and divider (mA) | 0.64, 2.13, 0.00, 1.49 | 0.63, 2.12, 0.00, 1.41 | 0.66, 2.14, 0.00, 1.58 | | extracted divider |

The CDR clock's duty-cycle error comes from mismatch in the buffer and from the divider's unequal load, which the pass switch puts on clkp and clkn at rate 0. Over the 30 mismatch samples of the divide bench at tt the error is 0.65% on average and 1.74% at worst. Both edges of the clock sample data in a half-rate CDR, so you must allow this error in the CDR's timing budget. It is a printed figure with no limit.

The start-up, divide and tuning benches of both bands were also run outside sign-off at five crossings of the supply, temperature and passive ranges (the Slitone crossing runs document), and the start-up benches again with the power-up pulse, judged against runs from the operating point (the Slitone power-up runs document). The 2.5 GHz start-up and tuning benches were run at the crossings again on commit 0cfa177. There the 2.5 GHz core settles within 38.5 ns at code 1 and within 35.1 ns at the top of code 0, with the envelope's modulation at most 0.53%, but at the weakest start (code 3, Vtune 1.6 V) it settles in 41.2 ns at slow_hot and 42.6 ns at fast_passives_high, which stand in signoff/pending. The 5 GHz core settled within 33.3 ns everywhere on commit bbb429b. Every crossing holds the lock margin of both bands, and the divide benches of both bands held every row.

## Power-up

The macro powers up by itself. Ramp vdd within 20 ns, with the sink on iref and the pins rate, band1 and band0 at their levels. A self-timed pulse in the bias block rises with the supply and falls when a 175 fF capacitor, charged from iref, crosses an inverter's threshold, 20.2 to 26.4 ns after the ramp starts. While the pulse is high, the bias block drives vvar, its low tap vvarlow, vgate and the off band plates' level from replicas of their own legs at 150, 150, 40 and 25 times their current. Switches in the running band's core and bank tie the varactor nodes, the pair's gates and the off plates to those levels, and the same switches hold the tank still. When the pulse falls, the tank starts from near its operating point, and its swing passes 90% of the steady swing within 40 ns of the ramp's start.

The start-up benches run the whole macro from a 10 ns ramp and again from its operating point at the same corner, code and Vtune, and judge the ramp run against the second. They run code 1 at Vtune 0.9 V, and in the 2.5 GHz band also code 0 at Vtune 0.2 V, the top of the band that a slow die needs. The figures below come from the run named at the top of this datasheet, on the extracted 2.5 GHz core and bank and the schematic 5 GHz cells.

| Start-up after a 10 ns ramp, code 1, Vtune 0.9 V | 2.5 GHz tt | slow | fast | 5 GHz tt | slow | fast | Limit |
|---|---|---|---|---|---|---|---|
| End of the power-up pulse (ns) | 23.1 | 26.4 | 20.2 | 23.1 | 26.4 | 20.2 | |
| Swing above 90% of the steady swing from (ns) | 32.9 | 33.8 | 34.6 | 26.9 | 29.5 | 25.8 | at most 40 |
| The same at code 0, Vtune 0.2 V (ns) | 30.8 | 32.2 | 31.4 | | | | at most 40 |
| Steady swing, from the operating point (Vpp) | 1.77 | 1.74 | 1.69 | 2.82 | 2.82 | 2.59 | |
| Final swing, from 20 ns after the pulse to 80 ns (Vpp) | 1.78 | 1.74 | 1.70 | 2.76 | 2.80 | 2.51 | at least 1.0 |
| Modulation of the swing from 40 ns after the pulse to 80 ns (%) | 0.23 | 0.48 | 0.17 | 0.51 | 0.43 | 0.56 | |
| The same at code 0, Vtune 0.2 V (%) | 0.20 | 0.31 | 0.17 | | | | |
| Worst bias node at the pulse's end, against steady (%) | -3.6 | -9.3 | -1.2 | -4.9 | -9.4 | 5.7 | |
| Frequency from 20 ns after the pulse to 80 ns, against steady (%) | -0.06 | -0.13 | 0.02 | -0.34 | -0.32 | -0.26 | |
| Frequency move after the pulse (%) | 0.14 | 0.15 | 0.09 | 0.39 | 0.33 | 0.36 | |
| Lowest varactor trough against the steady run's (mV) | -7.2 | -16.6 | -4.2 | 5.2 | 15.3 | 7.1 | |

The bias nodes do not all reach their levels before the pulse ends. vvar, the high varactor nodes and vgate stand up to 9.4% low at slow, because the replicas start only once the supply passes about 1.4 V there. They finish settling through their legs and 1 Mohm resistors over microseconds, and the frequency moves by 0.09 to 0.39% meanwhile. Runs of 10 us from the ramp (the Slitone power-up runs document) end with the swing within 0.54% and the frequency within 0.12% of a 10 us run from the operating point, at tt, slow and fast in both bands, the worst of both at slow in the 5 GHz band. So you can rely on the frequency to 0.5% once the swing has settled, and to 0.2% after 10 us. These shortfalls stand in signoff/pending.

Two cases fall outside the pulse. The pulse does not rise on a supply ramp slower than about 20 ns, and then the varactor nodes settle through 1 Mohm alone, with the swing up to 18% short and the frequency up to 7% low for microseconds. Allow 30 us after such a ramp. The pulse also acts on the running band's cells alone, so the idle band's varactor nodes settle through their resistors in about 30 us. Wait 30 us after power-up before your first rate change. Later rate changes find the new band already biased, as in the rate_change bench.

## 10 Gb/s mode

With rate high, the 5 GHz core runs and the 2.5 GHz core is off. Its tank is a 1.6 nH differential coil with its centre tap at vss, and its tail coil resonates with the 1 pF at cs near 10 GHz. Both coils are assumptions of this design, because the specification gives only the 2.5 GHz coils, and you must check them against the coils that your floor plan provides.

| Assumed coil | Value | Q | Model |
|---|---|---|---|
| 5 GHz tank coil | 1.6 nH differential, 0.8 nH each half | 10 at 5 GHz | ideal L with 2.51 ohm in series each half, 20 fF from each end to substrate |
| 5 GHz tail coil | 0.216 nH | 8 at 10 GHz | ideal L with 1.70 ohm in series, 20 fF from each end to substrate |

The pair is 300 um at a 5 mA tail, with a gate divider of n 0.76, which the sizing gives a start-up loop gain of at least 2.28 at every corner and crossing (fast is the least). The band pins and vtune act on the 5 GHz bank as on the 2.5 GHz one. Code 1 is nominal at tt. At rate 1 the buffer runs 0.5 mA more, and the prescaler divides its clock by two ahead of the divider, so div8 runs at f/16 and the self-test counts 80 over 256 ns at 5 GHz with the same limits.

The tuning bench's end points at tt are 4.814 to 5.370 GHz for code 0 and 4.682 to 5.205 GHz for code 1, and code 2 tops out at 5.037 GHz and code 3 at 4.889 GHz. The bench leaves out the 1.6 V ends of those two codes, since their tops leave less room than code 1 and neither can be the best band. The 5 GHz bank tunes over a wider range than the 2.5 GHz bank, so its tuning sensitivity at Vtune 0.9 V is 378 to 523 MHz/V.

| Figure at rate 1 | tt | slow | fast | Limit | Source |
|---|---|---|---|---|---|
| Best band code | 1 | 0 | 1 | | schematic |
| Lowest frequency of the best band, Vtune 1.6 V (GHz) | 4.682 | 4.769 | 4.752 | at most 4.90, margin 4.86 | schematic |
| Highest frequency of the best band, Vtune 0.2 V (GHz) | 5.205 | 5.294 | 5.324 | at least 5.10, margin 5.14 | schematic |
| Room of the best band past 4.86 and 5.14 GHz (MHz) | 64.8 | 91.2 | 108.5 | at least 0 | schematic |
| Frequency at code 1, Vtune 0.9 V, whole circuit (GHz) | 5.0059 | 4.9290 | 5.0819 | 4.90 to 5.10 at tt | schematic |
| Settling after a 10 ns supply ramp, against the steady swing (ns) | 26.9 | 29.5 | 25.8 | at most 40 | schematic |
| Final differential swing (Vpp) | 2.76 | 2.80 | 2.51 | at least 1.0 | schematic |
| Supply pushing at Vtune 0.9 V (MHz/V) | 37.9 | 52.2 | 31.1 | at most 100 | schematic |
| Total power in test mode at rate 1 (mW) | 22.23 | 20.24 | 24.10 | at most 25 at tt | schematic and extracted |
| Largest off band-switch oxide voltage (V) | 1.37 | 1.34 | 1.38 | | schematic |
| 5 GHz swing settling after rate rises while powered (ns) | 18.0 | 17.9 | 20.0 | at most 40 | schematic and extracted |
| 2.5 GHz swing settling after rate falls while powered (ns) | 17.7 | 15.8 | 20.7 | at most 40 | schematic and extracted |
| Clock swing on the smaller side, 1.0 Vpp input at 5.8 GHz (V) | 0.46 | 0.47 | 0.45 | at least 0.3 | schematic |
| Supply current of bias, buffer, prescaler and divider at 5.8 GHz (mA) | 0.74, 2.55, 2.40, 1.49 | 0.72, 2.54, 2.34, 1.41 | 0.75, 2.56, 2.47, 1.58 | | extracted divider |

The power at rate 1 is 24.10 mW at fast, close to 25 mW, though the specification sets the power limit at tt alone.

## Lock margin and power

At every corner and crossing some band code covers the lock range with 20 MHz to spare at each end at 2.5 GHz (2.43 to 2.57 GHz) and 40 MHz at 5 GHz (4.86 to 5.14 GHz). The band step is 2.1% of the tank at 2.5 GHz and 3% at 5 GHz, so that adjacent codes overlap by more than that window. Room is the smaller distance past the two ends. The corners come from the run named at the top, and the crossings from the runs in the Slitone crossing runs document, on 0cfa177 at 2.5 GHz and on bf77d46 at 5 GHz, whose 5 GHz core and bank are the same.

| Corner | 2.5 GHz code | 2.5 GHz range (GHz) | Room (MHz) | 5 GHz code | 5 GHz range (GHz) | Room (MHz) |
|---|---|---|---|---|---|---|
| tt | 1 | 2.3741 to 2.5958 | 25.8 | 1 | 4.6816 to 5.2048 | 64.8 |
| slow | 0 | 2.4144 to 2.6175 | 15.6 | 0 | 4.7688 to 5.2935 | 91.2 |
| fast | 1 | 2.3899 to 2.6328 | 40.1 | 1 | 4.7515 to 5.3238 | 108.5 |
| slow_cold_high | 0 | 2.4193 to 2.6195 | 10.7 | 0 | 4.7814 to 5.2979 | 78.6 |
| fast_hot_low | 1 | 2.3872 to 2.6319 | 42.8 | 1 | 4.7450 to 5.3203 | 115.0 |
| slow_hot | 0 | 2.3873 to 2.5795 | 9.5 | 0 | 4.7099 to 5.1839 | 43.9 |
| slow_passives_low | 1 | 2.3814 to 2.6426 | 48.6 | 1 | 4.7283 to 5.3316 | 131.7 |
| fast_passives_high | 0 | 2.4172 to 2.6114 | 12.9 | 0 | 4.8068 to 5.2726 | 53.2 |

The power budget below is the sizing's line-item estimate at tt (`make sizes`, build/sizing/size_bias.txt), beside the selftest benches of the run named at the top. At rate 0 the prescaler draws nothing, and the buffer drives the divider through a pass switch.

| Line item at tt (mW) | Rate 0 | Rate 1 |
|---|---|---|
| Running core's tail | 3.78 | 9.00 |
| Running tail line's diode and its iref copy | 0.36 | 0.36 |
| Reference diode, bias legs and boost reference | 0.80 | 0.98 |
| Buffer tail | 4.50 | 5.40 |
| Prescaler latches and output stage | 0.00 | 4.86 |
| Divider latch, converter and TSPC stages | 2.61 | 2.61 |
| Sum of the line items | 12.05 | 23.21 |
| Selftest bench, whole circuit | 11.63 | 22.23 |

The design goal of 11 mW at rate 0 is missed by 0.63 mW. The drawn divider's clock input needs the buffer at 50 units to divide in every mismatch sample at slow, and the goal stands in signoff/pending with the earlier goal of 10 mW.

## Phase noise

Every phase-noise figure here is an estimate, not a simulation of noise in time. ngspice has no periodic noise analysis, so the estimate is a Leeson fit. It takes the loaded Q and the tank resistance from an .ac sweep of the tank with the pair held off, the swing and frequency from a transient, the noise factor from the total tank noise current of .noise at the operating point against that of the tank resistance alone, and the flicker corner from where the devices' summed flicker and channel thermal noise terms in .noise are equal. To it the estimate adds the frequency modulation that the 1 MHz noise on vtune (from its 1 kohm source) and on the varactor bias nodes gives through the tuning sensitivity, which it takes from transient frequencies 50 mV each side. It gives the whole sensitivity to the noisier section's two nodes, taken as fully correlated, which bounds their share from above.

| Estimate at Vtune 0.9 V, extracted core and bank | tt | slow | fast |
|---|---|---|---|
| Loaded Q | 8.86 | 8.61 | 9.06 |
| Tank resistance, differential (ohm) | 504 | 479 | 523 |
| Noise factor | 4.35 | 4.37 | 4.49 |
| Flicker corner (MHz) | 0.46 | 0.63 | 0.32 |
| Tuning sensitivity (MHz/V) | -195 | -186 | -212 |
| Leeson term at 1 MHz (dBc/Hz, estimate) | -118.7 | -119.1 | -117.8 |
| Bias modulation term at 1 MHz (dBc/Hz, estimate) | -121.9 | -123.9 | -119.7 |
| Total at 1 MHz (dBc/Hz, estimate) | -117.0 | -117.8 | -115.6 |

The worst of Vtune 0.2, 0.9 and 1.6 V is -115.6 dBc/Hz at fast and Vtune 0.9 V (estimate), against the limit of -105 dBc/Hz. At tt the worst of the three is -116.7 dBc/Hz at Vtune 1.6 V, which meets the stretch goal of -112 dBc/Hz.

The 5 GHz core's estimate is made the same way by the phase_noise_10g bench, on the schematic core and bank.

| Estimate at rate 1, Vtune 0.9 V, schematic core and bank | tt | slow | fast |
|---|---|---|---|
| Loaded Q | 6.89 | 6.67 | 7.13 |
| Tank resistance, differential (ohm) | 350 | 329 | 370 |
| Noise factor | 4.97 | 4.79 | 5.19 |
| Flicker corner (MHz) | 1.26 | 1.87 | 0.83 |
| Tuning sensitivity (MHz/V) | -432 | -378 | -523 |
| Leeson term at 1 MHz (dBc/Hz, estimate) | -113.7 | -114.0 | -112.8 |
| Bias modulation term at 1 MHz (dBc/Hz, estimate) | -114.6 | -117.4 | -111.4 |
| Total at 1 MHz (dBc/Hz, estimate) | -111.1 | -112.4 | -109.0 |

The worst of Vtune 0.2, 0.9 and 1.6 V is -109.0 dBc/Hz at fast and Vtune 0.9 V (estimate), against the limit of -105 dBc/Hz, which gives the same jitter in unit intervals at 10 Gb/s as the 2.5 GHz limit at 5 Gb/s. At tt the estimate is -111.1 dBc/Hz, which meets the stretch goal of -110 dBc/Hz by 1.1 dB.

![Leeson estimate against offset, from the model](phase_noise_model.png)

The plot is the model's Leeson term against offset at code 1 and Vtune 0.9 V, from the same model fits as the tuning curves. It leaves out the bias modulation term, so at 1 MHz it reads -118.7 dBc/Hz at tt, -119.2 at slow and -117.8 at fast (estimates), close to the Leeson terms in the 2.5 GHz table.

## Self-test procedure

A production tester cannot probe 2.5 or 5 GHz, so it measures the frequency through the self-test logic. Test each rate in turn.

1. Power the macro, sink iref, set rate and the band code under test, and hold vtune at 0.9 V. Wait 30 us after power-up, which covers a slow supply ramp and the idle band's bias too (the section Power-up).
2. Hold rst_n high and run ref_clk at 125 MHz.
3. Set count_min and count_max. The count is the number of div8 rising edges in 256 ns, so f = 31.25 MHz x count at rate 0 and 62.5 MHz x count at rate 1, with an uncertainty of one count. For 2.45 to 2.55 GHz at rate 0, or 4.90 to 5.10 GHz at rate 1, set 78 and 82.
4. Raise test_en. The logic clears its counter for three ref_clk cycles, opens the 32-cycle window one cycle later, samples the count four cycles after the window closes and raises done with pass or fail. Read the result 400 ns after test_en rose.
5. Lower test_en to clear the result before the next measurement.

| Result | Meaning |
|---|---|
| done high, pass high | count_min <= count <= count_max |
| done high, fail high | count outside the limits, or saturated at 255 |
| count 0, fail high | div8 did not toggle, for example a tank that does not oscillate |

When the tank does not oscillate, a static offset at the divider's own clock-gate bias holds the CML divide-by-2 still, so div8 stays still and the count is 0. The divide bench stops its 2.9 GHz input and counts no div8 edge afterwards at any corner or in any of 30 mismatch samples at tt. At rate 1 the prescaler holds still the same way, with its own offset of 82 to 102 mV after its coupling MIMs, so a dead 5 GHz tank also reads count 0 and fail. The dead_tank_10g bench opens the 5 GHz tank coil from power-up and reads count 0 and fail at every corner, and the divide_10g bench stops its 5.8 GHz input and counts no div8 edge afterwards at any corner or in any of 30 mismatch samples at tt.

| Self-test figure | tt | slow | fast | Limit | Source |
|---|---|---|---|---|---|
| Count at code 1, Vtune 0.9 V, rate 0 | 80 | 79 | 81 | | extracted, logic in d_cosim |
| Count error against the tank frequency, rate 0 (counts) | 0.03 | 0.21 | 0.26 | at most 1 | extracted, logic in d_cosim |
| Count of a 2.9 GHz bench sine at the buffer input, rate 0 | 93 | 93 | 93 | within 1 of 92.8 | extracted divider, logic in d_cosim |
| Divide ratio at 2.9 GHz, rate 0 | 8.0000 | 7.9999 | 8.0000 | 7.99 to 8.01 | extracted divider |
| Divide ratio at 2.9 GHz over 30 mismatch samples at tt | 7.9998 to 8.0000 | | | 7.99 to 8.01 | extracted divider |
| Count at code 1, Vtune 0.9 V, rate 1 | 80 | 79 | 82 | | schematic 5 GHz cells, logic in d_cosim |
| Count error against the tank frequency, rate 1 (counts) | 0.10 | 0.14 | 0.69 | at most 1 | schematic 5 GHz cells, logic in d_cosim |
| Count of a 5.8 GHz bench sine at the buffer input, rate 1 | 93 | 93 | 93 | within 1 of 92.8 | schematic prescaler, extracted divider, logic in d_cosim |
| Divide ratio at 5.8 GHz, rate 1 | 15.9997 | 15.9992 | 15.9998 | 15.98 to 16.02 | schematic prescaler, extracted divider |
| Divide ratio at 5.8 GHz over 30 mismatch samples at tt | 15.9993 to 15.9998 | | | 15.98 to 16.02 | schematic prescaler, extracted divider |

The count error is the count against the tank frequency measured over the window that the logic counts, times 256 ns over 8 at rate 0 or over 16 at rate 1.

The drawn divider divides in all 30 mismatch samples at tt. A run of 30 samples at slow outside sign-off, on commit e45edf3 with the design of the run above, divided within 7.9996 to 8.0000 in all of them with no late edge, from 0.379 to 0.405 V at the divider's clock input (`signoff sim signoff/slitone.toml divide --corner slow --samples 30`). With the buffer at 44 units instead of 50, 5 of 30 samples lost div8 there, which set the buffer's size (the failure note Power at rate 0 over its 11 mW goal). At rate 1, 1 of 30 samples at slow gave 2 late div8 edges after the 5.8 GHz input stopped, on commit 2f8d46e, and that stands in signoff/pending.

## Self-test logic

The self-test logic is rtl/selftest.sv, synthesised into sky130_fd_sc_hd cells and placed and routed by the kit's stock OpenROAD flow (the Self-test flow document in flow/ gives its settings). In the selftest and overdrive benches it runs through d_cosim and Verilator beside the transistors. Around the real-number model it has a self-checking logic bench and a reset test in Icarus.

| Logic figure | Result | Limit | Source |
|---|---|---|---|
| Logic bench cases missed | 0 of 21 | 0 | RTL around the model with the tt fit, Icarus |
| Outputs still unknown after reset, inputs unknown or toggling | 0 | 0 | RTL, Icarus |
| Routing and DRC violations after detailed routing | 0 | 0 | stock OpenROAD flow |
| Worst setup slack, slow and fast with a 5% derate (ns) | 0.38 at slow | at least 0 | stock OpenROAD flow |
| Worst hold slack, slow and fast with a 5% derate (ns) | 0.14 at fast | at least 0 | stock OpenROAD flow |
| Placed and routed size | 73 x 73 um, 206 cells, 40 registers | | stock OpenROAD flow |

The logic bench tunes the model to each case's frequency and expects the count within one of the model's frequency times 256 ns over 8. Its cases are a count at 2.5 GHz that passes, counts below and above the limits, the limits at their edges, a 2.9 GHz and a 9 GHz bench clock (saturation at 255, which fails), a dead tank, a pass followed by a stopped div8, test_en dropped and raised mid-window, and rst_n asserted mid-window. The logic figures come from the run above, except the placed size, which comes from the flow bench run at 07:00 UTC on 2026-12-24 with the same RTL and flow settings.

## Layout

vco_core, vco_bank and divider are drawn by layout/draw_core.py, layout/draw_bank.py and layout/draw_divider.py with gdstk, and are clean in Magic DRC and matched in netgen LVS in their own sign-off configurations. The core and bank scripts also draw the 5 GHz core and bank, each cell from its own table of sizes. The 5 GHz cells are clean in Magic DRC and matched in netgen LVS too, but they are checked outside sign-off, by `make drawn_10g`, and sign-off still simulates their schematics, because the drawn 5 GHz tank runs below its band (below). The tank and tail coils stay off the cells, on labelled pins. The pictures are drawn by doc/plot_layout.py (`make plots`).

| Cell | Size (um) | Area (um2) | Extracted wiring capacitance |
|---|---|---|---|
| vco_core | 124.2 x 103.5 | 12846 | 1238 fF |
| vco_bank | 106.2 x 240.9 | 25588 | 1586 fF |
| divider | 118.9 x 75.8 | 9020 | 627 fF |
| vco_core_10g, outside sign-off | 119.1 x 105.3 | 12542 | 1085 fF |
| vco_bank_10g, outside sign-off | 106.2 x 240.9 | 25588 | 1600 fF |

![vco_core](layout_vco_core.png)

![vco_bank](layout_vco_bank.png)

![divider](layout_divider.png)

In the core the PMOS pair sits in the middle under its feedback capacitors' gate straps, with C1 as a 2 x 2 MIM array on each side, mirrored about the pair's centre line. The tail source, its filter capacitors and cs lie below, and C2 and the gate bias resistors above, with a boost switch outside each resistor and the coil pins on met5 at the top and bottom edges. The bank's outp side lies on the left and its outn side on the right, mirrored. The coupling MIMs of the two varactor sections sit at the top, the band MIMs below them, and the varactors in one common-centroid row, the band switches, plate dividers and selectors in a guard ring at the bottom. The bank's boost switches stand in mirrored pairs in two rows, the plate switches and each band's feeder beside the plate dividers and the four bias node switches above the selectors. The plate switches, the feeders and the high section's node switches pass levels near 0.85 V, so they are low-Vt nfet_01v8_lvt devices under the kit's lvtn implant. In the divider the master latch is the slave's mirror image, so both see the same clock, data and tail wiring, each pair row is interdigitated, and the clock pair's row is mirror-symmetric. The converter and the two TSPC stages sit in one compact block beside the latches.

The 5 GHz core is drawn by the same script as the 2.5 GHz core. Its pair stands in two rows of 30 fingers a side, AABB over BBAA, its tail in four rows of 25, and its MIMs are 2 x 2 arrays of its own units. The 5 GHz bank is drawn by the bank script with 10 varactor fingers a section and side, band switches of 20 and 40 fingers and its own band and centring MIMs, in the same floor plan.

![vco_core_10g](layout_vco_core_10g.png)

![vco_bank_10g](layout_vco_bank_10g.png)

`make drawn_10g` on 2026-12-25 from 22:32 to 22:45 UTC, on the tree of commit 3f82cf7, gave these figures for each drawn 5 GHz cell in its own configuration, with the other 5 GHz cell on its schematic. These are not sign-off figures.

| Drawn 5 GHz cell, row | Limit | tt | slow | fast |
|---|---|---|---|---|
| vco_core_10g, swing_10g (Vpp) | at least 1.0 | 2.856 | 2.949 | 2.571 |
| vco_core_10g, code 1 at Vtune 0.9 V from the operating point (GHz) | | 4.843 | 4.781 | 4.900 |
| vco_bank_10g, lock_high_10g (GHz) | at least 5.10 | 4.799 | 4.722 | 4.897 |
| vco_bank_10g, lowest frequency of the best band (GHz) | | 4.385 | 4.327 | 4.447 |

The drawn core starts and swings as the schematic does, but it runs 2.8% lower at code 1 at tt (4.9837 GHz on the schematic). The drawn bank runs lower still, 9.4% at code 1 at tt, and with it no code reaches the 5 GHz lock range. The extraction puts about 150 fF on each core tank node against the 15 fF estimated and 95 fF on each bank output against 20 fF, more than twice the 0.175 pF centring pair. The failure notes 5 GHz tank wiring over its estimates and 5 GHz code 1 low on the extracted bank give the split and the fix still to make, a 5 GHz tank with less fixed capacitance or a smaller coil. Until then the 5 GHz figures in this datasheet are the schematic's.
