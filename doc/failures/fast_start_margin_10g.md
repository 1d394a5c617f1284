# Weak 5 GHz start at fast_hot_low, code 3, Vtune 1.6 V

With the gate divider at n 0.70, the 5 GHz core's start-up run at the fast_hot_low crossing (ff, 1.71 V, 85 C, passives low) at code 3 and Vtune 1.6 V settled in 36.4 ns with 1.89 Vpp, 3.6 ns inside the 40 ns limit. At the fast corner the sizing gave G 2.09 at a loaded Rp of 352 ohm, and code 3 at the low end of the tuning range puts the largest capacitance and the lowest Rp on the tank.

The divider ratio n went from 0.70 to 0.76 (C1 from 0.77 to 1.04 pF a side), which raises G at fast to 2.28. The core's share of the tank rose from 0.466 to 0.491 pF a side, and the centring pair shrank from 0.127 to 0.102 pF to keep code 1 at 5.00 GHz. The same crossing run then settled in 31.4 ns with 2.06 Vpp.
