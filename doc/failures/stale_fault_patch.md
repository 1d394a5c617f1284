# Start-up fault stopped applying once the core was drawn

The planted start-up fault transposed C1 and C2 in spice/vco_core.spice. After the core was drawn, its schematic lost the wire capacitors and split C1 into four units a side, so the patch no longer applied and the sign-off run of 2026-12-24 at 05:15 UTC reported the fault as an error. Even a patch that applied would not have reached the simulation, because every bench now simulates vco_core extracted from the GDS, and a schematic-only change shows up in LVS instead.

The fault now sits in a block that stays a schematic. tests/faults/reference_diode_fingers.patch draws the bias block's reference diode with eight fingers instead of two, so every mirrored leg, the 3 mA tail among them, carries a quarter of its current and the swing row must fail.
