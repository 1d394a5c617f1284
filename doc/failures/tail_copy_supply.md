# Copy diode's drain off the sink's

The copy of iref that feeds the tail lines now has a low-Vt cascode on its PMOS and a cascode on its NMOS diode. Before that, the line current rose by 34% per volt of supply at slow, and pushing_10g read 87.2 MHz/V there. The PMOS cascode alone cannot hold the line, because the sink's drain sits at the tail line (0.27 V at slow, too low for a second device), while the diode's drain stays at a fixed voltage. So the diode's drain has to follow the supply as the sink's does, and two ways of doing that failed first.

The figures come from operating-point probes of the oscillator deck at rate 1 with each candidate bias block, supply stepped by 45 mV each way, on 2026-12-25 between 06:50 and 07:15 UTC on a copy of commit a6ef7ea.

| Candidate for the gate of the diode's cascode | Corner | Line current | Line current against supply |
|---|---|---|---|
| none, today's shift resistor | slow | 96.5 uA | +34 %/V |
| the sink, through a 5 uA NMOS diode, 2 to 5 um follower | every corner | 249 to 440 uA, copy 14 to 72 uA | latched |
| the PMOS cascode's source, 9 um follower at L 0.5 um | slow | 97.4 uA | +1.3 %/V |
| the same | fast_hot_low | 113.5 uA | -126 %/V |
| the PMOS cascode's source, 20 um follower at L 0.15 um | slow | 98.1 uA | +5.5 %/V |
| the same | fast_hot_low | 103.9 uA | -8.8 %/V |

A gate taken from the sink closes a loop with positive gain. When the sink pulls harder, its drain falls, and with it the follower's gate, so the diode's gate rises further. The probes found a second state with the sink's drain at 0.04 to 0.12 V. With a follower of 10 um or more the search found the intended state, but the loop remains and a start could land in the other one, so this candidate was dropped.

A gate taken from the PMOS cascode's source has no loop, but that node tracks the low-Vt device's Vsg, which falls by 0.3 V from slow to the hot corners, while a follower at L 0.5 um barely moves. At fast_hot_low the diode's drain fell to 0.18 V, into its knee, so the line ran 13% high and fell steeply with supply.

The follower at L 0.15 um lowers its own Vgs with temperature too, so the diode's drain stays within 30 mV of the sink's at slow and at 0.25 V at fast_hot_low. With it, pushing_10g reads 60.4 MHz/V and pushing 24.6 MHz/V at slow (`signoff sim signoff/slitone.toml pushing_10g pushing --corner tt,slow,fast -j 2 --out build/v5` at 07:17 UTC).
