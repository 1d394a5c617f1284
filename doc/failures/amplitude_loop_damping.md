# Undamped amplitude loop at the top of code 0

At slow only code 0 covers the lock range, and at its top (Vtune 0.2 V) the 2.5 GHz tank's swing never settled. The start-up bench at code 0 and Vtune 0.2 V, run with the whole macro on the circuits of 8d164e0, read the per-cycle swing moving 31.3% each way from 40 ns past the power-up pulse to the end of the run at slow, so settle_band_top read the whole 80 ns run. From the operating point the envelope moved between 1.16 and 2.78 Vpp (41%) with a period near 6 ns from 80 to 120 ns, undamped. At tt and fast it settled. At code 1 and Vtune 0.9 V the same ring overshot to 1.43 times the steady swing at slow and dipped to 0.79 and then 0.92, so settle read 39.1 ns against 40. Neither case was in the start-up bench, which ran code 1 alone and held the macro without its divider.

## Cause

The pair's average current rises with the swing, and its fundamental rises with the common-source node cs. At the ring's frequency the tail coil is a short, so the tail current source charges C_T and the cs capacitor together, then 6 pF and 2 pF of MIM with the pair's source capacitance, 9.8 pF at slow. That capacitance turns the pair's swing control into an integrator, and where the tank's resistance is highest (cold, slow transistors, the top of a band) the swing grows faster at a fixed cs than cs can follow, so the loop rings or runs away.

Trial runs on the circuits of 8d164e0 at slow, code 0 and Vtune 0.2 V from the operating point, with ideal capacitors (negative ones to take capacitance away), resistors or a source added at the core's nodes only to find the cause, gave these modulation depths over the last 40 ns of 120.

| Change at tail and cs | Modulation |
|---|---|
| none | 41% |
| C_T 3 pF | 0.24% |
| C_T 6 pF with 120 ohm and 6 pF, 200 ohm and 3 pF, or 60 ohm and 12 pF from tail to vdd | 69%, 60%, 84% |
| 2 mS from cs to a fixed 1.035 V | 1.1% |

So the loop needs conductance at cs and no more capacitance. A resistive branch adds its own capacitance below its corner and made the ring worse, and a conductance without capacitance would cost tail current. Ramp runs at the top of code 0 at slow and slow_cold_high, with the capacitors changed the same way and the tail coil retuned for each pair of values, then showed that the sum of C_T and cs sets the damping, whatever the split. The sum below is at tt, with the pair's source capacitance, and the swing is against the run's own last 20 ns.

| C_T and cs MIMs (pF) | Sum (pF) | Peak of the swing | Lowest dip after it | Settle (ns) |
|---|---|---|---|---|
| 6 and 2 | 8.76 | 1.53 and 1.52 | 0.59 and 0.56 | never |
| 4.5 and 2 | 7.26 | 1.46 and 1.43 | 0.71 and 0.72 | 42.6 and 42.2 |
| 3 and 3 | 6.76 | 1.43 and 1.40 | 0.77 and 0.76 | 36.8 and 41.4 |
| 3 and 2 | 5.76 | 1.32 and 1.29 | 0.88 and 0.86 | 36.4 and 36.4 |
| 2.5 and 1.5 | 4.75 | 1.23 and 1.20 | 0.96 and 0.94 | 32.2 and 31.9 |
| 2 and 2 | 4.74 | 1.23 and 1.20 | 0.95 and 0.94 | 32.2 and 31.9 |
| 2.5 and 1 | 4.25 | 1.17 and 1.15 | 0.98 and 0.97 | 32.2 and 32.2 |
| 1.5 and 1.5 | 3.75 | 1.14 and 1.12 | 1.00 and 0.99 | 32.2 and 31.9 |

## Fix

C_T is now 2.5 pF and the cs capacitor 1 pF, so the two with the pair's source capacitance come to 4.25 pF at tt and 4.75 pF at slow. The core's sizing script prints that sum at every corner against 5 pF. The tail coil is 0.995 nH with 3.91 ohm for Q 8, so its resonance with cs in series with C_T stays at 5.00 GHz at tt, 4.74 GHz at slow and 5.29 GHz at fast. The pair, the tail source and the tank are unchanged, and the drawn core is 124.2 by 103.5 um instead of 134.1 by 122.9 um, clean in Magic DRC and matched in netgen LVS.

C_T's impedance at 5 GHz rises from 5.3 to 12.7 ohm, so it shunts less of the tail source's noise there. The phase-noise estimate, which takes the devices' noise from .noise at the operating point, cannot show that noise. So a 10 uA tone was injected into the tail node 10 MHz above twice each core's own carrier, with a second 10 uA tone at 17 MHz, at tt, code 1 and Vtune 0.9 V, in 700 ns runs from the operating point with the tank noise off, on 8d164e0 and on the change. The carrier's sidebands from the Fourier transform of the last 550 ns, above and below the carrier, were these.

| Core | From the tone near 5 GHz (dBc) | From the 17 MHz tone (dBc) |
|---|---|---|
| C_T 6 pF, cs 2 pF | -45.4 and -46.1 | -34.9 and -40.1 |
| C_T 2.5 pF, cs 1 pF | -45.9 and -47.2 | -36.9 and -40.8 |

In these runs the smaller capacitors convert neither tone into more sideband.

## Runs

The start-up benches with the whole macro, at code 1 and Vtune 0.9 V and at code 0 and Vtune 0.2 V, each against a run from the operating point.

| Case | Corner | Settle before (ns) | Modulation before (%) | Settle now (ns) | Modulation now (%) |
|---|---|---|---|---|---|
| code 0, 0.2 V | tt | 30.0 | 0.40 | 30.8 | 0.24 |
| code 0, 0.2 V | slow | **80, never** | **31.3** | 32.2 | 0.33 |
| code 0, 0.2 V | fast | 30.7 | 0.17 | 31.4 | 0.17 |
| code 1, 0.9 V | tt | 32.1 | 0.32 | 32.9 | 0.32 |
| code 1, 0.9 V | slow | 39.1 | 0.38 | 33.8 | 0.40 |
| code 1, 0.9 V | fast | 33.8 | 0.22 | 34.6 | 0.21 |

At the five crossings of `make powerup` the 2.5 GHz band now settles within 38.5 ns at code 1 (43.7 ns at slow_cold_high before) and within 35.1 ns at the top of code 0, with at most 0.48% modulation. At the weakest start (code 3, Vtune 1.6 V) it settles in 41.2 ns at slow_hot and 42.6 ns at fast_passives_high (43.0 and 44.0 ns before). There the swing overshoots by 3% at most, so these two are slow growth from noise after the pulse at hot corners, not the ring, and they stay in signoff/pending as powerup_crossings.
