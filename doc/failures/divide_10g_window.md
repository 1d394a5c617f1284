# Ratio window inside the start-up settling

In the first run of the divide_10g bench over 30 mismatch samples at tt, one sample read a ratio of 15.972, outside 15.98 to 16.02. Its span from 15 ns to 37 ns came out 39 ps short of eight div8 periods, while the other samples read 16.000.

The span started while the bias block and the three coupling networks were still settling from the start of the sine. A rerun of that sample with more probes placed the span's edges differently, and its div8 periods after 16 ns were all 2.7586 ns.

The sine now runs to 45 ns, the span starts at 20 ns, and late edges are counted after 56 ns. The same 30 samples then read 15.998 to 16.001.
