# Code 1 low on the extracted cells

With the core and the bank both simulated extracted, code 1 at tt and Vtune 0.9 V ran at 2.314 GHz instead of 2.50 GHz, and code 0 had to carry the lock range. The extracted wiring adds capacitance on each tank side that the schematics never held. In the core, each output couples 168 fF to the opposite gate and 131 fF to cs, and 39 fF to vss. In the bank, each output has 67 fF to vss and 213 fF to its varactor node beside the coupling MIM. The centring MIMs, 13.35 um squares (0.364 pF a side), had been set on the schematics, whose budget held under 0.1 pF of estimated wiring a side.

The centring MIMs are now 4.3 um squares (0.040 pF a side). With none at all, code 1 ran at 2.527 GHz, so a small pair is still needed. Code 1 now runs at 2.500 GHz at tt, the mean of 2.4993 and 2.5012 GHz from `signoff sim signoff/slitone.toml pushing --corner tt` on 2026-12-24. The tuning bench at tt, slow and fast meets its lock range on one band at every corner in the same configuration.
