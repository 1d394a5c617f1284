# Slitone datasheet

Slitone is a 2.5 GHz LC VCO hard macro in SKY130 with a built-in frequency self-test. A PMOS cross-coupled pair with a C1/C2 capacitive feedback divider drives a 3.6 nH centre-tapped tank, which inversion-mode nfet_01v8 varactors and two switched MIM bands tune. The tail current source has a 6 pF capacitor to vdd and a series tail coil resonant near 5 GHz. A CML buffer drives the CDR clock pins, and a CML divide-by-2 followed by two TSPC divide-by-2 stages gives div8 for the self-test counter.

Every figure below comes from `signoff run signoff/slitone.toml` in the clean-clone run of .ci/run on commit bfebb07, started on 2026-12-24 at 00:15 UTC, the run that the README's results table names, with every block simulated from its SPICE schematic (no block is drawn yet), unless the text says otherwise. Corners are tt (1.8 V, 27 C), slow (ss, 1.71 V, -40 C, resistors and capacitors high) and fast (ff, 1.89 V, 85 C, resistors and capacitors low).

## Pins

| Pin | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.71 to 1.89 V |
| iref | input | 100 uA bias reference, sunk by the environment |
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

Sink 100 uA from iref and drive vtune from the loop filter. Frequency falls as vtune rises. Choose the band code whose range covers 2.45 to 2.55 GHz at the die's corner. Code 1 covers it at tt and fast, and code 0 at slow.

The varactor source and drain nodes are biased through 1 Mohm, so their bias settles with a time constant of about 5 us. Allow 30 us after power-up before you rely on the frequency. The band switches' off plates are biased from vmid through a small selector whose PMOS has little overdrive at the slow corner, so their settling after power-up or a band change is slow and has not been simulated to its end. Change the band pins only with the CDR out of lock.

![Tuning curves at tt](tuning_curves_tt.png)

The curves come from `make curves` on 2026-12-23, which runs benches/curves.sp at tt through `signoff sim` and writes doc/tuning_curves_tt.png and its data, doc/tuning_curves_tt.csv. Code 0 spans 2.404 to 2.774 GHz, code 1 2.309 to 2.627 GHz, code 2 2.224 to 2.495 GHz and code 3 2.148 to 2.387 GHz in that run.

| Figure | tt | slow | fast | Limit |
|---|---|---|---|---|
| Best band code | 1 | 0 | 1 | |
| Lowest frequency of the best band, Vtune 1.6 V (GHz) | 2.309 | 2.361 | 2.368 | at most 2.45 |
| Highest frequency of the best band, Vtune 0.2 V (GHz) | 2.627 | 2.723 | 2.692 | at least 2.55 |
| Frequency at code 1, Vtune 0.9 V, whole circuit (GHz) | 2.495 | 2.482 | 2.514 | 2.45 to 2.55 at tt |
| Settling after a 10 ns supply ramp (ns) | 22.7 | 21.3 | 27.5 | at most 40 |
| Final differential swing (Vpp) | 1.52 | 1.52 | 1.46 | at least 1.0 |
| Supply pushing at Vtune 0.9 V (MHz/V) | 17.1 | 16.0 | 19.6 | at most 100 |
| Total power in test mode (mW) | 11.2 | 10.4 | 12.2 | at most 25 at tt |
| Largest off band-switch oxide voltage (V) | 1.37 | 1.47 | 1.25 | |
| Clock swing on clkp, 1.0 Vpp input at 2.9 GHz (V) | 0.52 | 0.55 | 0.47 | |
| Supply current of bias, buffer and divider (mA) | 0.44, 1.57, 1.33 | 0.44, 1.55, 1.27 | 0.45, 1.56, 1.39 | |

## Phase noise

Every phase-noise figure here is an estimate, not a simulation of noise in time. ngspice has no periodic noise analysis, so the estimate is a Leeson fit. It takes the loaded Q and the tank resistance from an .ac sweep of the tank with the pair held off, the swing and frequency from a transient, the noise factor from the total tank noise current of .noise at the operating point against that of the tank resistance alone, and the flicker corner from where the devices' summed flicker and channel thermal noise terms in .noise are equal. To it the estimate adds the frequency modulation that the 1 MHz noise on vtune (from its 1 kohm source) and on both varactor bias nodes gives through the tuning sensitivity, which it takes from transient frequencies 50 mV each side.

| Estimate at Vtune 0.9 V | tt | slow | fast |
|---|---|---|---|
| Loaded Q | 6.10 | 6.07 | 6.10 |
| Tank resistance, differential (ohm) | 351 | 348 | 351 |
| Noise factor | 4.25 | 4.51 | 4.17 |
| Flicker corner (MHz) | 0.57 | 0.83 | 0.40 |
| Tuning sensitivity (MHz/V) | -399 | -339 | -415 |
| Leeson term at 1 MHz (dBc/Hz, estimate) | -116.7 | -117.2 | -116.0 |
| Bias modulation term at 1 MHz (dBc/Hz, estimate) | -115.9 | -118.8 | -114.3 |
| Total at 1 MHz (dBc/Hz, estimate) | -113.3 | -114.9 | -112.0 |

The worst of Vtune 0.2, 0.9 and 1.6 V is -112.0 dBc/Hz at fast (estimate), against the limit of -105 dBc/Hz. At tt the estimate is -113.3 dBc/Hz, which meets the stretch goal of -112 dBc/Hz.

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

When the tank does not oscillate, a static offset at the divider's own clock-gate bias holds the CML divide-by-2 still, so div8 stays still and the count is 0. The buffer carries no offset, so the CDR clock keeps its duty cycle. The divide bench stops its 2.9 GHz input and counts no div8 edge afterwards at any corner or in any of 30 mismatch samples at tt.

| Self-test figure | tt | slow | fast | Limit |
|---|---|---|---|---|
| Count at code 1, Vtune 0.9 V | 80 | 80 | 81 | |
| Count error against the tank frequency (counts) | 0.15 | 0.57 | 0.54 | at most 1 |
| Count of a 2.9 GHz bench sine at the buffer input | 93 | 93 | 93 | within 1 of 92.8 |
| Divide ratio at 2.9 GHz over 30 mismatch samples at tt | 7.9997 to 8.0000 | | | 7.99 to 8.01 |
