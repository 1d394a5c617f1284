# Selector sources tied to vss only through the substrate

The selector NMOS sources were tied to local taps, which reach the guard ring only through the substrate. The match against the schematic passed, but the full LVS check refused the two devices because their vss reached the rest of the net only through the substrate.

Each local tap now joins the guard ring on met4, the one metal free above the selectors, and the tap under the divider resistors does the same.
