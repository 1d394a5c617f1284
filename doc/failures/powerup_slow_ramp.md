# No power-up pulse on a 1 us supply ramp

On a 1 us supply ramp the power-up pulse never rises. The timer that ends the pulse charges from a mirror of iref, and during a slow ramp that mirror conducts before the supply is high enough for the pulse inverter to drive boost, so the timer is past its threshold by the time the inverter works. The nodes then settle through their legs alone: 160 ns after the end of a 1 us ramp the high varactor nodes sat 89 to 94% short of their level, and the swing 8 to 18% short of its steady value, at slow and fast for both bands (`signoff sim benches/powerup.toml startup_1us startup_1us_10g --corner slow,fast` on commit 10287a7). The same runs on commit bbb429b, with the pulse as built, gave the same, the swing 7.8 to 18.4% short (the Slitone power-up runs document).

## Cause

In the benches iref ramps with the supply, as an on-chip reference would, so the only sign that a ramp has ended is that the supply stops rising. A detector of the supply's slope that still sees a 1 us ramp (1.8 mV/ns) has a release tail of about nVt over that slope, 22 ns, after a fast ramp, which would push the 10 ns ramp's start past 40 ns. A supply level detector built from device thresholds moves by 20% over the corners and would not trip reliably at 1.71 V.

Ramps of 30, 60 and 100 ns were run the same way (the 1 us deck with its ramp time and run length changed, on a scratch copy of commit 10287a7). Only the 30 ns ramp at fast raised the pulse; at slow a 30 ns ramp already leaves it down.

## Attempts

1. A hold on the timer from the supply's slope, a 0.2 pF MIM from vdd into a 1 um nfet diode mirrored four times onto the timer and gated by boost, sized to hold through a 100 ns ramp. After a 10 ns ramp its release tail kept the pulse up until 36 ns at fast, and the swing settled in 49.8 ns.
2. The same with a 2 pF MIM into a 10 um diode, so that the diode stays near its threshold, and a timer cut to 100 fF to make up. The nodes then reached 1.9% at tt and 2.5% at fast, but the pulse ended at 30 to 35 ns and the swing settled in 40.7 to 47.1 ns, past the specification's 40 ns at every corner.

## Fix

Not fixed. The pulse serves the specification's 10 ns ramp. The datasheet tells you to ramp the supply within 20 ns, or else to allow 30 us after the supply settles, and the item stands in signoff/pending as powerup_slow_ramp.
