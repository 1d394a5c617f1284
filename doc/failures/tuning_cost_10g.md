# 5 GHz tuning bench over its time

The tuning_10g bench took 102 s at tt, 103 s at slow and 87 s at fast on the schematic, against an aim of 90 s a corner. Its eight runs each take about 20000 steps, because the tank noise source breaks the time axis every 10 ps.

Most of the time goes to the idle drawn 2.5 GHz bank, which the first-cut oscillator keeps so that vvar carries both banks' dividers. Its extracted netlist holds 625 elements, 472 of them wiring capacitors. The same deck without it ran in 36 s at tt, but with vvar near 1.09 V instead of 0.85 V, so its frequencies were not the macro's. The macro's own top adds the idle 2.5 GHz core as well.

The bank stays in, and the time is open.

A coarser noise sample is not a fix. With a 20 ps sample and 40 ps largest step, the same deck ran in 66 s, but its steps averaged 4.2 ps instead of 2.25 ps and every frequency read about 0.3% low (code 1 at 0.2 V, 5.200 GHz against 5.215 GHz), the trapezoidal phase error of an LC tank at that step.
