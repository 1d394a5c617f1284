# Envelope ring after the tank is released

With the boost, the tank is held still until the power-up pulse ends and then grows from its noise. At cold and at the weakest start points the 2.5 GHz core's envelope overshoots to about 145% of its steady swing and rings with a period of about 6 ns, so its second dip can fall under 90% more than 15 ns after the release. The operating point run shows the same ring from its own start. In the crossings' start-up runs of `make powerup` on commit bbb429b, the 2.5 GHz band settled in 43.7 ns at slow_cold_high at code 1, and at the weakest start (code 3, Vtune 1.6 V) in 43.0 ns at slow_hot and 44.0 ns at fast_passives_high. The 5 GHz band settled within 33.3 ns everywhere. In the clean-clone run of .ci/run on 38c7489 both bands settled within 40 ns at tt, slow and fast, the 2.5 GHz band in 38.9 ns at slow.

## Cause

Holding the tank removes the growth that used to overlap the supply ramp, so the start-up time is the pulse length plus a start from noise. The ring was the core's own amplitude loop through the tail capacitor C_T and the cs capacitor, then 6 and 2 pF, lightly damped when cold.

## Attempts

1. Releasing the switches over 8 and 14 ns instead of 3 ns did not damp the ring (schematic runs at slow, scratch copies, 10:00 UTC).
2. Leaving the core's gate switches on 5 ns longer than the bank's did not let the tank grow earlier, since the gate switches alone hold it (run at tt and slow and at the weakest start, 12:40 UTC), and it made the weakest start worse (46.8 ns at fast_hot_low).
3. An even-sized pulse inverter and a 175 fF timer shortened the pulse by 3.5 ns at every corner, which brought slow from 42.4 to 37.7 ns but left the crossings above.

## Fix

C_T and the cs capacitor are now 2.5 and 1 pF, which damps the loop (the failure note Undamped amplitude loop at the top of code 0). In the crossings' start-up runs after that change the 2.5 GHz band settles within 38.5 ns at code 1, 33.8 ns at slow_cold_high. At the weakest start it still misses 40 ns at slow_hot (41.2 ns) and fast_passives_high (42.6 ns), where the swing overshoots by 3% at most. There the start-up time is the pulse length and a slow growth from noise at hot corners, and both stand in signoff/pending as powerup_crossings.
