# Last drain of an odd row named as a source

The MOS primitive named every strip after the last real finger as a source. In a row with an odd count of real fingers the strip after the last one is a drain, so a caller that wired the strips by their names would have tied that drain to the source and shorted the last finger. A single finger had both its strips named source. The bank's band switches (43 fingers) and varactors (groups of 17 and 18) wired their strips by a count of their own, so no drawn cell was wrong, but each new caller had to remember to do the same.

The primitive now names that strip a drain, and each strip outside the real fingers takes the net of the strip beside it, which keeps the dummies shorted. The bank wires its strips by these names. The drawn geometry of both cells is unchanged, and both still pass DRC and LVS.
