# Drawn latches too slow to divide

The first drawn divider took every net to a trunk beside its column and joined the columns in a channel of met2 tracks, with the latches' data and clock lines each running the whole channel. Extracted, each latch output carried 33 to 43 fF of wiring against the 5 fF estimated, 9 to 15 fF of it to its own complement, and each clock gate line 88 fF. The latch swing fell from 0.68 V to 0.45 V at tt, the master no longer divided by two, and the divide bench found no div8 edge at any corner.

The master latch is now the slave's mirror image about a shared axis, and their data and clock trunks meet on short met4 links where both trunks already run. The slave's outputs reach the converter on met4 too. The complements no longer share neighbouring trunks. Each latch output now carries 18 to 24 fF, and the master divides by two at every corner.

The wiring figures are from Magic's extraction of the drawn cell, and the swings and ratios from the divide bench on the extracted divider, run with signoff sim and signoff run on 2026-12-24.
