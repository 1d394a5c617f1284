# Buffer steering disturbed ibuf on a rate change

In the first cut of the mux buffer, a rate change at slow moved ibuf by 2.9% (rate 0 to 1) and 6.5% (rate 1 to 0), against the 1% allowed. The figures come from a scratch deck of the bias block and the buffer with both inputs driven, the rate pin stepped through 1 kohm, at slow on 2026-12-24.

Two effects pulled charge through the tail devices' gates. The steering switches broke before they made, so the 1.8 mA tail's drain fell towards vss for a moment. The extra 1.2 mA tail, switched at its drain, moved its channel charge between triode and saturation.

Each steering switch now has its own driver that turns it on quickly and off in about 20 ns, so the pairs hand over with both switches on. The extra tail takes its gate from ibuf through 20 kohm. The same deck then gave 0.66% and 0.75% at slow, but 1.00% and 1.12% at fast and at the fast_hot_low crossing, where the clock's ripple on ibuf adds to the step.

A 1 pF MIM on ibuf brought the largest departure to 0.46% and 0.47% at slow and 0.75% and 0.71% at fast_hot_low, in the same deck on 2026-12-24 near 22:50 UTC. It slows ibuf's settling after power-up from 26 ns to 51 ns at tt (1%, scratch power-up deck of bias and buffer).
