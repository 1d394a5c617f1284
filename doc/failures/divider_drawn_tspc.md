# Drawn TSPC stage divided by three at slow

With the latches mended, the drawn divider divided by eight at tt and fast but not at slow. The TSPC devices stood one to a row in tall columns, so their dynamic nodes carried 13 to 15 fF of wiring, quarter 38 fF and half 24 fF. At slow, half no longer reached the rails, and the 2 um input stack of the first stage did not charge quarterfirst within half a clock, so the stage missed every third edge.

Both TSPC stages and the inverter now share one block of an n row and a p row, each with met2 channels and the devices on one net side by side, which brought quarterfirst to 10 fF, quarter to 16 fF and half to 13 fF. That was not enough at slow, so the inverter is 2/6 um instead of 1/3 um and the first stage's input stack 4 um instead of 2 um. The extracted divider then divides by 8.000 at tt, slow and fast.

Sizing from the drawn wire loads later widened the first stage to 1.5/3 um with a 6 um input stack, because the quarter line with the second stage's clock pin carries about 26 fF, beyond the delay table's 15 fF, and at 15 fF only that stage keeps a 1.5 times margin at slow. The note "Drawn divider drops edges under mismatch" gives the runs.

The wiring figures are from Magic's extraction of the drawn cell, and the swings and ratios from the divide bench on the extracted divider, run with signoff sim and signoff run on 2026-12-24.
