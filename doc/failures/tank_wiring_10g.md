# 5 GHz tank wiring over its estimates

The 5 GHz core and bank were sized on their schematics with estimated wire capacitors of 15 fF on each core output and 20 fF on each bank output. Drawn and extracted, they run well below the band they were centred on. With the drawn core and the bank's schematic, code 1 at tt and Vtune 0.9 V ran at 4.8428 GHz against 4.9837 GHz, 2.83% low. With the drawn bank and the core's schematic it ran at 4.522 GHz against 4.993 GHz, 9.4% low.

## Cause

At 5 GHz the tank holds about 1.3 pF a side, so 13 fF moves it by 0.5%. The drawn core puts about 150 fF on each tank node. About 70 fF of that couples to cs through the pair's met2 drain buses, which run beside the cs buses over each row, and about 53 fF is the fringe of C1 to the gate. cs itself carries 313 fF against the 10 fF estimated, which also lowers the tail coil's resonance from near 10 GHz. The drawn bank adds about 95 fF to vss on each output, mostly the coupling arrays' met3 bottom plates, and 30 fF on each varactor node against 10 fF. The failure note 5 GHz code 1 low on the extracted bank splits the bank's share.

## Fix

Not made yet. Together the two cells add more than twice the 0.175 pF centring pair, so the pair cannot take it back. The 5 GHz tank needs less fixed capacitance (the core's drain buses kept clear of cs, and the bank's bottom plates on the quiet side), or a smaller tank coil, and then its band step, code centring and lock margins set again at every corner and crossing. Sign-off keeps simulating both 5 GHz cells from their schematics with the estimates until then, and signoff/pending holds band_10g_drawn.

## Runs

`signoff sim signoff/slitone.toml startup_10g --corner tt -j 1` and `tuning_10g --corner tt` on 2026-12-25 between 21:00 and 21:50 UTC, with the drawn core put in place of its schematic in slitone.toml, against the same commands on 65c1937. The bank's runs are listed in its own failure note.
