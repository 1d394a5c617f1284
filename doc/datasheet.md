# Slitone datasheet

Slitone is an LC VCO hard macro in SKY130 with a built-in frequency self-test, for the half-rate CDR of a 5 Gb/s or a 10 Gb/s optical receiver. It has a 2.5 GHz core and a 5 GHz core, and the static pin rate selects one of them. In each core a PMOS cross-coupled pair with a C1/C2 capacitive feedback divider drives a centre-tapped tank (3.6 nH at 2.5 GHz, 1.6 nH at 5 GHz), which two sections of inversion-mode nfet_01v8 varactors and two switched MIM bands tune. Each tail current source has a 6 pF capacitor to vdd and a series tail coil resonant near twice the tank frequency, and its current (2.1 mA at 2.5 GHz, 5 mA at 5 GHz) alone sets the tank swing. A CML 2:1 mux buffer drives the CDR clock pins from the running tank. A CML divide-by-2 prescaler, switched in at rate 1 by its own mux, then a CML divide-by-2 and two TSPC divide-by-2 stages give div8 for the self-test counter.

Every figure below comes from the clean-clone run of .ci/run on commit aa5d248, on two cores from 02:00 to 03:19 UTC on 2026-12-25, unless the text says otherwise. In that run vco_core, vco_bank and divider were simulated extracted from their drawn layout (capacitance only, so the tank and tail coils are the off-core coil models), through Magic's netlists with parallel fingers merged, and bias, cml_buffer, prescaler, vco_core_10g and vco_bank_10g from their SPICE schematics, the 5 GHz cells with estimated wire capacitors. Corners are tt (1.8 V, 27 C), slow (ss, 1.71 V, -40 C, resistors and capacitors high) and fast (ff, 1.89 V, 85 C, resistors and capacitors low).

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

Sink 100 uA from iref, set rate for the link and drive vtune from the loop filter. Frequency falls as vtune rises. At rate 0 choose the band code whose range covers 2.45 to 2.55 GHz at the die's corner, and at rate 1 the code whose range covers 4.90 to 5.10 GHz. Code 1 covers 2.45 to 2.55 GHz at tt, slow and fast. This section describes the 2.5 GHz core, and the 10 Gb/s mode section the 5 GHz core.

The bias block mirrors iref into a copy that rate steers to the running core's own tail diode, and holds the idle core's tail line at vdd, so the idle core draws no current. The buffer is a CML 2:1 mux with one input pair on each tank and shared loads, and rate steers its tail to the running core's pair. Change rate only with the CDR out of lock. The new core's swing settles within 40 ns of the change (the rate_change bench), and its varactor and band bias is shared with the idle core, so it is already settled.

The varactor is two sections. The high section's source and drain sit at vvar (0.85 V at tt) and the low section's at 0.16 V, from a divider on vvar inside the bank, so their C-V steps lie in the upper and lower halves of the tuning range and the tuning sensitivity stays near 200 MHz/V at mid-range instead of peaking near 380 MHz/V. Both nodes are biased through 1 Mohm, so their bias settles with a time constant of about 5 us. Allow 30 us after power-up before you rely on the frequency.

The plates of a band switch that is off are held near half the supply by a small inverter on vdd that drives a 20 kohm over 20 kohm res_high_po divider, so no switch oxide sees more than 1.39 V. The plates settle within 126 ns of a 10 ns supply ramp and within 124 ns of a band change at slow, the slowest corner. Wait 200 ns after you change the band pins before you rely on the frequency, and change them only with the CDR out of lock.

![Tuning curves of every band code at each corner, from the model](tuning_curves_model.png)

The curves come from the real-number model, fitted by the model bench on the extracted core and bank at each corner in the clean-clone run of .ci/run on commit 53ac14a, before the 10 Gb/s band was added, and swept by `make plots` (doc/plot_model.py, which also writes the data to doc/tuning_curves_model.csv). The grey band is 2.45 to 2.55 GHz. In the run on aa5d248 the model agrees with the transistors at Vtune 0.9 V within 0.48% at tt, 0.48% at slow and 0.37% at fast, at codes 1 and 2. Most of that is the model's binary band law, since band 1 is a little more than twice band 0 in the drawn bank. The tuning bench's end points on the extracted cells are in the table below, and at tt they are 2.478 to 2.721 GHz for code 0, 2.371 to 2.596 GHz for code 1, 2.280 to 2.484 GHz for code 2 and 2.201 to 2.383 GHz for code 3.

| Figure | tt | slow | fast | Limit | Source |
|---|---|---|---|---|---|
| Best band code | 1 | 1 | 1 | | extracted |
| Lowest frequency of the best band, Vtune 1.6 V (GHz) | 2.371 | 2.360 | 2.388 | at most 2.45 | extracted |
| Highest frequency of the best band, Vtune 0.2 V (GHz) | 2.596 | 2.561 | 2.631 | at least 2.55 | extracted |
| Frequency at code 1, Vtune 0.9 V, whole circuit (GHz) | 2.4972 | 2.4726 | 2.5174 | 2.45 to 2.55 at tt | extracted |
| Settling after a 10 ns supply ramp (ns) | 19.4 | 18.7 | 23.8 | at most 40 | extracted |
| Final differential swing (Vpp) | 1.43 | 1.36 | 1.44 | at least 1.0 | extracted |
| Supply pushing at Vtune 0.9 V (MHz/V) | 35.5 | 52.6 | 23.7 | at most 100 | extracted |
| Total power in test mode at rate 0 (mW) | 12.98 | 11.76 | 14.18 | at most 25 at tt | extracted and schematic |
| Largest off band-switch oxide voltage (V) | 1.26 | 1.40 | 1.28 | | extracted |
| Band plate settling after power-up, band change (ns) | 102, 106 | 120, 120 | 84, 88 | at most 200 | extracted |
| Clock swing on clkp, 1.0 Vpp input at 2.9 GHz (V) | 0.54 | 0.57 | 0.50 | | extracted divider |
| Duty-cycle error of clkp - clkn at 2.9 GHz (%) | 0.003 | 0.005 | 0.001 | | extracted divider |
| Supply current of bias, buffer, prescaler mux and divider (mA) | 0.69, 1.66, 1.21, 1.49 | 0.67, 1.64, 1.15, 1.41 | 0.70, 1.68, 1.26, 1.58 | | extracted divider |

The CDR clock's duty-cycle error comes from mismatch in the buffer, since the prescaler's mux now stands between the buffer and the divider, whose unequal load no longer reaches clkp and clkn. Over the 30 mismatch samples of the divide bench at tt the error is 0.39% on average and 1.20% at worst. Both edges of the clock sample data in a half-rate CDR, so you must allow this error in the CDR's timing budget. It is a printed figure with no limit.

The start-up, divide and tuning benches of both bands were also run once outside sign-off at five crossings of the supply, temperature and passive ranges, on commit 62193fb, and the start-up benches at fast and hot with 1.71 V and at slow and hot, at code 3 and Vtune 1.6 V, the weakest start points. The 2.5 GHz core settled there in 33.1 ns with 1.10 Vpp at worst, and the 5 GHz core in 27.8 ns with 2.00 Vpp. Every row held at every crossing except the 2.5 GHz lock range at slow_hot (ss, 1.71 V, 85 C), where code 0 reaches down to 2.4504 GHz and code 1 up to 2.5261 GHz, so no code covers 2.45 to 2.55 GHz. That gap is the drawn bank's and stands in signoff/pending. The Slitone crossing runs document gives every figure.

## 10 Gb/s mode

With rate high, the 5 GHz core runs and the 2.5 GHz core is off. Its tank is a 1.6 nH differential coil with its centre tap at vss, and its tail coil resonates with the 1 pF at cs near 10 GHz. Both coils are assumptions of this design, because the specification gives only the 2.5 GHz coils, and you must check them against the coils that your floor plan provides.

| Assumed coil | Value | Q | Model |
|---|---|---|---|
| 5 GHz tank coil | 1.6 nH differential, 0.8 nH each half | 10 at 5 GHz | ideal L with 2.51 ohm in series each half, 20 fF from each end to substrate |
| 5 GHz tail coil | 0.216 nH | 8 at 10 GHz | ideal L with 1.70 ohm in series, 20 fF from each end to substrate |

The pair is 300 um at a 5 mA tail, with a gate divider of n 0.76, which the sizing gives a start-up loop gain of at least 2.28 at every corner and crossing (fast is the least). The band pins and vtune act on the 5 GHz bank as on the 2.5 GHz one. Code 1 is nominal at tt. At rate 1 the buffer runs 1.1 mA more, and the prescaler divides its clock by two ahead of the divider, so div8 runs at f/16 and the self-test counts 80 over 256 ns at 5 GHz with the same limits.

The tuning bench's end points at tt are 4.875 to 5.456 GHz for code 0, 4.667 to 5.198 GHz for code 1, 4.486 to 4.952 GHz for code 2 and 4.328 to 4.743 GHz for code 3. The 5 GHz bank tunes over a wider range than the 2.5 GHz bank, so its tuning sensitivity at Vtune 0.9 V is 400 to 525 MHz/V.

| Figure at rate 1 | tt | slow | fast | Limit | Source |
|---|---|---|---|---|---|
| Best band code | 1 | 0 | 1 | | schematic |
| Lowest frequency of the best band, Vtune 1.6 V (GHz) | 4.667 | 4.836 | 4.740 | at most 4.90 | schematic |
| Highest frequency of the best band, Vtune 0.2 V (GHz) | 5.198 | 5.396 | 5.311 | at least 5.10 | schematic |
| Frequency at code 1, Vtune 0.9 V, whole circuit (GHz) | 4.9836 | 4.9129 | 5.0554 | 4.90 to 5.10 at tt | schematic |
| Settling after a 10 ns supply ramp (ns) | 22.0 | 21.5 | 24.9 | at most 40 | schematic |
| Final differential swing (Vpp) | 2.38 | 2.24 | 2.28 | at least 1.0 | schematic |
| Supply pushing at Vtune 0.9 V (MHz/V) | 44.5 | 86.7 | 24.4 | at most 100 | schematic |
| Total power in test mode at rate 1 (mW) | 22.14 | 20.06 | 24.10 | at most 25 at tt | schematic and extracted |
| Largest off band-switch oxide voltage (V) | 1.38 | 1.34 | 1.40 | | schematic |
| 5 GHz swing settling after rate rises while powered (ns) | 18.8 | 17.6 | 22.5 | at most 40 | schematic and extracted |
| 2.5 GHz swing settling after rate falls while powered (ns) | 19.4 | 16.9 | 24.2 | at most 40 | schematic and extracted |
| Clock swing on the smaller side, 1.0 Vpp input at 5.8 GHz (V) | 0.47 | 0.49 | 0.46 | at least 0.3 | schematic |
| Supply current of bias, buffer, prescaler and divider at 5.8 GHz (mA) | 0.69, 2.56, 2.43, 1.49 | 0.67, 2.55, 2.35, 1.40 | 0.70, 2.57, 2.50, 1.58 | | extracted divider |

The power at rate 1 is 24.1 mW at fast, close to 25 mW, though the specification sets the power limit at tt alone.

## Phase noise

Every phase-noise figure here is an estimate, not a simulation of noise in time. ngspice has no periodic noise analysis, so the estimate is a Leeson fit. It takes the loaded Q and the tank resistance from an .ac sweep of the tank with the pair held off, the swing and frequency from a transient, the noise factor from the total tank noise current of .noise at the operating point against that of the tank resistance alone, and the flicker corner from where the devices' summed flicker and channel thermal noise terms in .noise are equal. To it the estimate adds the frequency modulation that the 1 MHz noise on vtune (from its 1 kohm source) and on the varactor bias nodes gives through the tuning sensitivity, which it takes from transient frequencies 50 mV each side. It gives the whole sensitivity to the noisier section's two nodes, taken as fully correlated, which bounds their share from above.

| Estimate at Vtune 0.9 V, extracted core and bank | tt | slow | fast |
|---|---|---|---|
| Loaded Q | 8.80 | 8.55 | 8.98 |
| Tank resistance, differential (ohm) | 501 | 477 | 518 |
| Noise factor | 4.32 | 4.30 | 4.48 |
| Flicker corner (MHz) | 0.46 | 0.63 | 0.33 |
| Tuning sensitivity (MHz/V) | -200 | -189 | -212 |
| Leeson term at 1 MHz (dBc/Hz, estimate) | -118.7 | -119.1 | -117.9 |
| Bias modulation term at 1 MHz (dBc/Hz, estimate) | -121.7 | -123.8 | -119.7 |
| Total at 1 MHz (dBc/Hz, estimate) | -116.9 | -117.8 | -115.7 |

The worst of Vtune 0.2, 0.9 and 1.6 V is -115.7 dBc/Hz at fast and Vtune 0.9 V (estimate), against the limit of -105 dBc/Hz. At tt the estimate is -116.9 dBc/Hz, which meets the stretch goal of -112 dBc/Hz.

The 5 GHz core's estimate is made the same way by the phase_noise_10g bench, on the schematic core and bank.

| Estimate at rate 1, Vtune 0.9 V, schematic core and bank | tt | slow | fast |
|---|---|---|---|
| Loaded Q | 6.74 | 6.50 | 7.01 |
| Tank resistance, differential (ohm) | 342 | 321 | 363 |
| Noise factor | 4.86 | 4.65 | 5.12 |
| Flicker corner (MHz) | 1.25 | 1.85 | 0.83 |
| Tuning sensitivity (MHz/V) | -461 | -402 | -525 |
| Leeson term at 1 MHz (dBc/Hz, estimate) | -113.4 | -113.5 | -112.7 |
| Bias modulation term at 1 MHz (dBc/Hz, estimate) | -114.0 | -116.9 | -111.4 |
| Total at 1 MHz (dBc/Hz, estimate) | -110.7 | -111.9 | -109.0 |

The worst of Vtune 0.2, 0.9 and 1.6 V is -109.0 dBc/Hz at fast and Vtune 0.9 V (estimate), against the limit of -105 dBc/Hz, which gives the same jitter in unit intervals at 10 Gb/s as the 2.5 GHz limit at 5 Gb/s. At tt the estimate is -110.7 dBc/Hz, which meets the stretch goal of -110 dBc/Hz by 0.7 dB.

![Leeson estimate against offset, from the model](phase_noise_model.png)

The plot is the model's Leeson term against offset at code 1 and Vtune 0.9 V, from the same model fits as the tuning curves. It leaves out the bias modulation term, so at 1 MHz it reads -118.85 dBc/Hz at tt, -119.35 at slow and -117.93 at fast (estimates, from the run on 53ac14a), close to the Leeson terms in the 2.5 GHz table.

## Self-test procedure

A production tester cannot probe 2.5 or 5 GHz, so it measures the frequency through the self-test logic. Test each rate in turn.

1. Power the macro, sink iref, set rate and the band code under test, and hold vtune at 0.9 V. Wait 30 us.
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
| Count at code 1, Vtune 0.9 V, rate 0 | 80 | 79 | 80 | | extracted, logic in d_cosim |
| Count error against the tank frequency, rate 0 (counts) | 0.09 | 0.12 | 0.56 | at most 1 | extracted, logic in d_cosim |
| Count of a 2.9 GHz bench sine at the buffer input, rate 0 | 93 | 93 | 92 | within 1 of 92.8 | extracted divider, logic in d_cosim |
| Divide ratio at 2.9 GHz, rate 0 | 7.9999 | 7.9995 | 7.9999 | 7.99 to 8.01 | extracted divider |
| Divide ratio at 2.9 GHz over 30 mismatch samples at tt | 7.9997 to 8.0000 | | | 7.99 to 8.01 | extracted divider |
| Count at code 1, Vtune 0.9 V, rate 1 | 80 | 79 | 81 | | schematic 5 GHz cells, logic in d_cosim |
| Count error against the tank frequency, rate 1 (counts) | 0.26 | 0.39 | 0.11 | at most 1 | schematic 5 GHz cells, logic in d_cosim |
| Count of a 5.8 GHz bench sine at the buffer input, rate 1 | 93 | 93 | 93 | within 1 of 92.8 | schematic prescaler, extracted divider, logic in d_cosim |
| Divide ratio at 5.8 GHz, rate 1 | 15.9995 | 15.9991 | 15.9998 | 15.98 to 16.02 | schematic prescaler, extracted divider |
| Divide ratio at 5.8 GHz over 30 mismatch samples at tt | 15.9993 to 15.9997 | | | 15.98 to 16.02 | schematic prescaler, extracted divider |

The count error is the count against the tank frequency measured over the window that the logic counts, times 256 ns over 8 at rate 0 or over 16 at rate 1.

The drawn divider divides in all 30 mismatch samples at tt. A run of 30 samples at slow outside sign-off, on commit 62193fb, divided within 7.999 to 8.006 in all of them with no late edge, now that the prescaler's mux gives the divider 0.55 V of clock at slow against the buffer's 0.49 V before. An earlier run at slow, with the buffer driving the divider directly, lost edges in 4 of 30 samples.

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

vco_core, vco_bank and divider are drawn by layout/draw_core.py, layout/draw_bank.py and layout/draw_divider.py with gdstk, and are clean in Magic DRC and matched in netgen LVS in their own sign-off configurations. The tank and tail coils stay off the cells, on labelled pins. The pictures are drawn by doc/plot_layout.py (`make plots`).

| Cell | Size (um) | Area (um2) | Extracted wiring capacitance |
|---|---|---|---|
| vco_core | 135.8 x 124.6 | 16920 | 1486 fF |
| vco_bank | 106.2 x 240.9 | 25588 | 1558 fF |
| divider | 118.9 x 75.8 | 9020 | 627 fF |

![vco_core](layout_vco_core.png)

![vco_bank](layout_vco_bank.png)

![divider](layout_divider.png)

In the core the PMOS pair sits in the middle under its feedback capacitors' gate straps, with C1 as a 2 x 2 MIM array on each side, mirrored about the pair's centre line. The tail source, its filter capacitors and cs lie below, and C2 and the gate bias resistors above, with the coil pins on met5 at the top and bottom edges. The bank's outp side lies on the left and its outn side on the right, mirrored. The coupling MIMs of the two varactor sections sit at the top, the band MIMs below them, and the varactors in one common-centroid row, the band switches, plate dividers, selectors and the low section's level divider in a guard ring at the bottom. In the divider the master latch is the slave's mirror image, so both see the same clock, data and tail wiring, each pair row is interdigitated, and the clock pair's row is mirror-symmetric. The converter and the two TSPC stages sit in one compact block beside the latches.
