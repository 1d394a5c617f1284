# Pair rows out of reach of the well tap

The first drawn core had the pair's four rows inside one n tap ring, 1.4 um from its sides. Magic's full rules still marked the lower left of the first two rows with "P-diff distance to N-tap must be < 15.0um (LU.3)", 62 times, while the kit's KLayout deck was clean. Magic grows that reach from the tap contacts within the part of the cell it checks at a time, so a ring around 30 um of rows is not always in view.

An n tap strip with licon and li now lies between every two rows of the pair and of the tail source, and the row pitch grew from 7.0 to 7.2 um to hold it. Magic's LU.3 marks are gone.
