# Core's centre line moved by a loop name

The first core drawn with its boost switches came out 130.9 um wide instead of 135.8 um. The loop over the switch strips named its variable centre, which also holds the pair's centre line, so the tail source, C_T and the p ring join that follow were placed from the last strip instead. The size that draw_core.py prints showed it before any check ran.

The loop's variable is now strip, and the cell is 135.8 by 124.6 um again, as before the switches.
