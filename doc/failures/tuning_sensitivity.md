# Phase-noise estimate took the small-signal tuning sensitivity

The first estimate took the tuning sensitivity from the passive tank's .ac peak at Vtune 0.85 and 0.95 V, -662 MHz/V at tt. In oscillation the swing averages the varactor's C-V step, and the transient frequencies give about -400 MHz/V, so the bias-noise term came out about 4 dB too pessimistic.

The estimate now takes the sensitivity from transient frequencies at Vtune 50 mV each side of each point.
