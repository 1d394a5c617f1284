# Off band plates charged through a weak selector

Each band's off plates were charged through a selector PMOS whose source was vmid, so it had about 0.1 V of overdrive at slow. 200 ns after the supply ramp an off plate sat at 0.19 V against vmid at 0.99 V. While an off plate sits near 0 V, the swing coupled through the band MIM pulls the off switch's drain and source below ground, and the switch conducts for part of each cycle.

The selector inverter now runs from vdd and drives a divider of two 20 kohm res_high_po, which sets the off plates to 0.48 of the supply (0.81 V at slow, 0.86 V at tt, 0.91 V at fast). At slow the off plates settle within 5% in 116 ns after power-up and 120 ns after a band change, and swing no lower than 0.50 V, so the junctions stay reverse biased. The off switch's oxide voltage in the tuning bench fell to 1.27 V at tt, 1.25 V at slow and 1.28 V at fast.
