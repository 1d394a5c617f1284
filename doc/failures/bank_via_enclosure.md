# Via at a line end without met2 enclosure

The met2 lines from the band 0 plate resistors to their risers started at the centre of the resistor head, so the via there had no met2 beyond it on one side and Magic and KLayout both flagged the enclosure.

The lines now start a quarter micron past the via.
