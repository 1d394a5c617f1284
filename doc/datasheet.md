# Slitone datasheet

Slitone is a 2.5 GHz LC VCO hard macro in SKY130 with a built-in frequency self-test. A PMOS cross-coupled pair with a C1/C2 capacitive feedback divider drives a 3.6 nH centre-tapped tank, which two sections of inversion-mode nfet_01v8 varactors and two switched MIM bands tune. The tail current source has a 6 pF capacitor to vdd and a series tail coil resonant near 5 GHz, and its 2.1 mA alone sets the tank swing. A CML buffer drives the CDR clock pins, and a CML divide-by-2 followed by two TSPC divide-by-2 stages gives div8 for the self-test counter.

Every figure below comes from the clean-clone run of .ci/run on commit 53ac14a, on two cores from 21:06 to 21:39 UTC on 2026-12-24, unless the text says otherwise. In that run vco_core, vco_bank and divider were simulated extracted from their drawn layout (capacitance only, so the tank and tail coils are the off-core coil models), through Magic's netlists with parallel fingers merged, and bias and cml_buffer from their SPICE schematics. Corners are tt (1.8 V, 27 C), slow (ss, 1.71 V, -40 C, resistors and capacitors high) and fast (ff, 1.89 V, 85 C, resistors and capacitors low).

## Pins

| Pin | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.71 to 1.89 V |
| iref | input | 100 uA bias reference, sunk by the environment. The pin sits at 0.456 V at tt, 0.269 V at slow and 0.639 V at fast, so the sink must comply down to 0.27 V |
| vtune | input | 0.2 to 1.6 V from the CDR loop filter |
| band1, band0 | input | static band select, CMOS levels, code 1 (band1 low, band0 high) is nominal at tt |
| clkp, clkn | output | 2.5 GHz CML clock to the CDR, up to 50 fF each |
| div8 | output | CMOS clock at f/8 to the self-test logic |

| Self-test logic pin | Direction | Description |
|---|---|---|
| ref_clk | input | 125 MHz tester reference, which sets the 256 ns window |
| rst_n | input | asynchronous reset, active low |
| test_en | input | starts one measurement when it rises, clears the result when it falls |
| count_min[7:0], count_max[7:0] | input | pass limits, inclusive |
| count[7:0], done, pass, fail | output | result, held until test_en falls |

## Normal operation

Sink 100 uA from iref and drive vtune from the loop filter. Frequency falls as vtune rises. Choose the band code whose range covers 2.45 to 2.55 GHz at the die's corner. Code 1 covers it at tt, slow and fast.

The varactor is two sections. The high section's source and drain sit at vvar (0.85 V at tt) and the low section's at 0.16 V, from a divider on vvar inside the bank, so their C-V steps lie in the upper and lower halves of the tuning range and the tuning sensitivity stays near 200 MHz/V at mid-range instead of peaking near 380 MHz/V. Both nodes are biased through 1 Mohm, so their bias settles with a time constant of about 5 us. Allow 30 us after power-up before you rely on the frequency.

The plates of a band switch that is off are held near half the supply by a small inverter on vdd that drives a 20 kohm over 20 kohm res_high_po divider, so no switch oxide sees more than 1.39 V. The plates settle within 126 ns of a 10 ns supply ramp and within 124 ns of a band change at slow, the slowest corner. Wait 200 ns after you change the band pins before you rely on the frequency, and change them only with the CDR out of lock.

![Tuning curves of every band code at each corner, from the model](tuning_curves_model.png)

The curves come from the real-number model, fitted by the model bench on the extracted core and bank at each corner in the run above, and swept by `make plots` (doc/plot_model.py, which also writes the data to doc/tuning_curves_model.csv). The grey band is 2.45 to 2.55 GHz. At Vtune 0.9 V the model agrees with the transistors within 0.34% at tt, 0.40% at slow and 0.23% at fast, at codes 1 and 2. Most of that is the model's binary band law, since band 1 is a little more than twice band 0 in the drawn bank. The tuning bench's end points on the extracted cells are in the table below, and at tt they are 2.481 to 2.722 GHz for code 0, 2.378 to 2.597 GHz for code 1, 2.290 to 2.485 GHz for code 2 and 2.211 to 2.386 GHz for code 3.

| Figure | tt | slow | fast | Limit | Source |
|---|---|---|---|---|---|
| Best band code | 1 | 1 | 1 | | extracted |
| Lowest frequency of the best band, Vtune 1.6 V (GHz) | 2.378 | 2.367 | 2.395 | at most 2.45 | extracted |
| Highest frequency of the best band, Vtune 0.2 V (GHz) | 2.597 | 2.563 | 2.632 | at least 2.55 | extracted |
| Frequency at code 1, Vtune 0.9 V, whole circuit (GHz) | 2.5012 | 2.4803 | 2.5214 | 2.45 to 2.55 at tt | extracted |
| Settling after a 10 ns supply ramp (ns) | 23.2 | 20.8 | 31.3 | at most 40 | extracted |
| Final differential swing (Vpp) | 1.49 | 1.50 | 1.43 | at least 1.0 | extracted |
| Supply pushing at Vtune 0.9 V (MHz/V) | 19.1 | 21.6 | 16.3 | at most 100 | extracted |
| Total power in test mode (mW) | 10.04 | 9.23 | 10.87 | at most 25 at tt | extracted |
| Largest off band-switch oxide voltage (V) | 1.26 | 1.39 | 1.27 | | extracted |
| Band plate settling after power-up, band change (ns) | 102, 106 | 126, 124 | 82, 90 | at most 200 | extracted |
| Clock swing on clkp, 1.0 Vpp input at 2.9 GHz (V) | 0.46 | 0.49 | 0.43 | | extracted divider |
| Duty-cycle error of clkp - clkn at 2.9 GHz (%) | 0.42 | 0.40 | 0.43 | | extracted divider |
| Supply current of bias, buffer and divider (mA) | 0.39, 1.59, 1.49 | 0.39, 1.57, 1.41 | 0.40, 1.61, 1.58 | | extracted divider |

The CDR clock's duty-cycle error comes from the small static offset at the divider's clock-gate bias, which holds the divider still when the tank is dead (see the self-test procedure), and from the divider's unequal load on clkp and clkn. Over the 30 mismatch samples of the divide bench at tt the error is 0.53% on average and 1.25% at worst. Both edges of the clock sample data in a half-rate CDR, so you must allow this error in the CDR's timing budget. It is a printed figure with no limit.

The start-up, divide and tuning benches were also run once outside sign-off at four crossings of the supply, temperature and passive ranges, on commit 939f7e7, and the start-up bench at fast and hot with 1.71 V at code 3 and Vtune 1.6 V, the weakest start point, where it settled in 36.9 ns with 1.10 Vpp on the extracted cells. Every row held at every crossing. The Slitone crossing runs document gives every figure.

## Phase noise

Every phase-noise figure here is an estimate, not a simulation of noise in time. ngspice has no periodic noise analysis, so the estimate is a Leeson fit. It takes the loaded Q and the tank resistance from an .ac sweep of the tank with the pair held off, the swing and frequency from a transient, the noise factor from the total tank noise current of .noise at the operating point against that of the tank resistance alone, and the flicker corner from where the devices' summed flicker and channel thermal noise terms in .noise are equal. To it the estimate adds the frequency modulation that the 1 MHz noise on vtune (from its 1 kohm source) and on the varactor bias nodes gives through the tuning sensitivity, which it takes from transient frequencies 50 mV each side. It gives the whole sensitivity to the noisier section's two nodes, taken as fully correlated, which bounds their share from above.

| Estimate at Vtune 0.9 V, extracted core and bank | tt | slow | fast |
|---|---|---|---|
| Loaded Q | 8.85 | 8.61 | 9.03 |
| Tank resistance, differential (ohm) | 504 | 479 | 521 |
| Noise factor | 4.33 | 4.45 | 4.40 |
| Flicker corner (MHz) | 0.46 | 0.64 | 0.32 |
| Tuning sensitivity (MHz/V) | -193 | -180 | -201 |
| Leeson term at 1 MHz (dBc/Hz, estimate) | -118.9 | -119.5 | -118.0 |
| Bias modulation term at 1 MHz (dBc/Hz, estimate) | -122.0 | -124.2 | -120.1 |
| Total at 1 MHz (dBc/Hz, estimate) | -117.1 | -118.2 | -115.9 |

The worst of Vtune 0.2, 0.9 and 1.6 V is -115.9 dBc/Hz at fast and Vtune 0.9 V (estimate), against the limit of -105 dBc/Hz. At tt the estimate is -117.1 dBc/Hz, which meets the stretch goal of -112 dBc/Hz.

![Leeson estimate against offset, from the model](phase_noise_model.png)

The plot is the model's Leeson term against offset at code 1 and Vtune 0.9 V, from the same model fits as the tuning curves. It leaves out the bias modulation term, so at 1 MHz it reads -118.85 dBc/Hz at tt, -119.35 at slow and -117.93 at fast (estimates), close to the Leeson terms in the table.

## Self-test procedure

A production tester cannot probe 2.5 GHz, so it measures the frequency through the self-test logic.

1. Power the macro, sink iref, set the band code under test and hold vtune at 0.9 V. Wait 30 us.
2. Hold rst_n high and run ref_clk at 125 MHz.
3. Set count_min and count_max. The count is the number of div8 rising edges in 256 ns, so f = 31.25 MHz x count, with an uncertainty of one count (31.25 MHz). For 2.45 to 2.55 GHz, set 78 and 82.
4. Raise test_en. The logic clears its counter for three ref_clk cycles, opens the 32-cycle window one cycle later, samples the count four cycles after the window closes and raises done with pass or fail. Read the result 400 ns after test_en rose.
5. Lower test_en to clear the result before the next measurement.

| Result | Meaning |
|---|---|
| done high, pass high | count_min <= count <= count_max |
| done high, fail high | count outside the limits, or saturated at 255 |
| count 0, fail high | div8 did not toggle, for example a tank that does not oscillate |

When the tank does not oscillate, a static offset at the divider's own clock-gate bias holds the CML divide-by-2 still, so div8 stays still and the count is 0. The divide bench stops its 2.9 GHz input and counts no div8 edge afterwards at any corner or in any of 30 mismatch samples at tt.

| Self-test figure | tt | slow | fast | Limit | Source |
|---|---|---|---|---|---|
| Count at code 1, Vtune 0.9 V | 80 | 79 | 81 | | extracted, logic in d_cosim |
| Count error against the tank frequency (counts) | 0.04 | 0.37 | 0.32 | at most 1 | extracted, logic in d_cosim |
| Count of a 2.9 GHz bench sine at the buffer input | 93 | 93 | 93 | within 1 of 92.8 | extracted divider, logic in d_cosim |
| Divide ratio at 2.9 GHz | 7.9999 | 7.9997 | 7.9999 | 7.99 to 8.01 | extracted divider |
| Divide ratio at 2.9 GHz over 30 mismatch samples at tt | 7.9997 to 8.0001 | | | 7.99 to 8.01 | extracted divider |

The count error is the count against the tank frequency measured over the window that the logic counts, times 256 ns over 8.

The drawn divider divides in all 30 mismatch samples at tt. A run of 30 samples at slow outside sign-off lost edges in 4 of them, because the drawn latches' outputs carry about four times the wiring that the schematic estimated, so the divider's margin under mismatch at slow is thin. It stands in signoff/pending.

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
