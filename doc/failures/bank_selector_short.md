# Selector drain shorted to vdd in the bank layout

The first extraction of the bank merged drive1 into vdd. The met2 riser from the left selector's well ring to the vdd line lay on the riser from its PMOS drain, because both were placed at the same distance from the ring's inner edge on a mirrored side.

Each ring now joins vdd at its outer corner, clear of the drain's riser.
