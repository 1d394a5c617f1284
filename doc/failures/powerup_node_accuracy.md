# Slow nodes short of their levels when the pulse ends

The power-up pulse is meant to bring every node that sets the tank within 1% of its steady value before the swing settles. It does not. When the pulse ends after a 10 ns supply ramp, the worst node sits 3.6% low at tt, 9.2% low at slow and 1.2% low at fast in the 2.5 GHz band, and 4.9%, 9.4% and 5.7% off in the 5 GHz band, mostly vvar, vgate and the high varactor nodes, in the start-up benches of the clean-clone run of .ci/run on 38c7489. At the crossings it reaches 10.7% (the Slitone power-up runs document, runs on bbb429b). The tank's swing still settles to its steady value, and its frequency 20 ns after the pulse lies within 0.3% of the steady frequency in that run, because the frequency moves little with these levels at Vtune 0.9 V. On commit 10287a7, before the per-band gating and the trimmed boost reference, the same benches gave 11%, 19% and 5.5%.

## Cause

The budget does not close. The bias reference is iref, which the environment ramps with the supply, and the PMOS mirrors conduct only once the supply passes their Vsg of 1.34 V at tt and 1.43 V at slow, so no replica current flows before about 9 to 11 ns. vvar with the four high varactor nodes of both banks is 26 pF, and reaching 1% through a replica of output resistance R takes 4.6 R C. The swing then needs 8 to 12 ns after the switches release the tank, and the envelope of the 2.5 GHz core rings at cold corners, so the pulse must end by about 26 ns at slow. That leaves about 15 ns for 4.6 R C, or R under 130 ohm, a replica of about 150 times the 50 uA leg, 7.5 mA.

## Attempts

Each attempt ran the start-up deck from the ramp and from the operating point at tt and slow, with an ideal pulse until the pulse generator existed, on scratch copies of commit a6ef7ea between 06:00 and 11:20 UTC on 2026-12-25.

| Attempt | Result |
|---|---|
| 1. Replicas at 25 times their legs, the plan's figure, tank running during the pulse with weak switches | the switches' load on the varactor nodes stopped the tank or left it at 30% of its swing, and an nfet switch on a node that swings rectifies, so the node's mean lands off its level by 2 to 20% |
| 2. Tank held still by stronger switches, replicas at 25 times on iref | vvar's time constant is 18 ns through 900 ohm, so it stood 4 to 40% low at the pulse's end |
| 3. Replicas at 100 times on iref | the replicas' 3 pF of gate on iref delayed iref, and with it every leg, by 10 to 15 ns |
| 4. A boosted copy of iref at 1 mA for the replicas, legs on the same copy so that the ratio holds | at slow the switches that pass 0.85 V barely conduct (nfet Vth 0.92 V there), and switching the copy off disturbed the legs: vgate fell 16% after the pulse |
| 5. Low-Vt switches for the 0.85 V levels, legs back on iref, replicas on a boosted copy trimmed at tt | the design as built: the replicas land within +2% to -3% of their legs over the corners, and the nodes reach the figures above |
| 6. The vvar replica at 250 times | worse, 7% low at tt, because the heavier reference arrives later |

The figure stands in signoff/pending as powerup_node_levels. A stronger reference than a 100 uA current ramped with the supply, or a pulse started by the chip's own power-on reset once iref has settled, would let the nodes settle, and so would a varactor bias that needs less charge.
