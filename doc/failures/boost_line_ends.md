# Boost rows' met2 lines ending on their vias

The first DRC of the bank with its boost switches gave 92 "Metal2 overlap of Via1" marks in Magic and 23 m2.4 in KLayout. The bias node lines, the feeder buses and the plate stubs ended at the centre of their last strip, as the band 0 plate lines once did, so the via there had no met2 beyond it on one side.

Each such line now runs 0.2 um past its end via, and the bank is clean.
