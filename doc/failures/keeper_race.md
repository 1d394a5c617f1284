# Keeper race in the TSPC stages

The keeper on the second dynamic node discharged it while a loaded output was still falling, so the divide ratio came out 4 and 6 in two of the 30 mismatch samples.

The keepers are now 1 um long, which stays free of the race up to 60 fF of load.
