# Band shift from the boost switches

The power-up switches on the varactor nodes of the 2.5 GHz bank lowered every band by about 1.1% on the extracted cells. At slow the top of code 1 fell from 2.561 to 2.531 GHz, and no code covered 2.45 to 2.55 GHz (lock_low read 2.454 GHz at slow).

## Cause

Each varactor node sits behind a 4.8 pF coupling MIM, so nearly all the capacitance added on the node reaches the tank. Schematic runs at slow with each group of switches left out put about two thirds of the shift on the varactor node switches, a fifth on the core's gate switches and the rest on the plate switches and the bias levels.

## Fix

C2 went from 0.15 to 0.10 pF and C1 from 3.55 to 3.26 pF, which keeps the gate divider's n at 0.85 and removes about 40 fF from each tank side for every band alike. Narrower varactor fingers were tried first (4.4 um): they cut the tuning span more than they raised the top of the band, and code 1 still topped out at 2.542 GHz at slow.

| Run | Code 1 at slow, Vtune 0.2 V | lock_high at slow | lock_low at fast |
|---|---|---|---|
| a6ef7ea, before the switches | 2.5607 GHz | 2.5607 GHz | 2.388 GHz |
| switches, C2 0.15 pF | 2.5311 GHz | code 1 2.531, no code covers | |
| switches, varactor fingers 4.4 um | 2.5424 GHz | missed | 2.389 GHz |
| switches, C2 0.10 pF, C1 3.26 pF | 2.5635 GHz | 2.5635 GHz | 2.3908 GHz |

The runs are `signoff sim signoff/slitone.toml tuning` at tt, slow and fast on the extracted cells.

The 5 GHz bank, on its schematic, fell by about 0.9% for the same reason (main_10g_tt read 4.9377 GHz). Its centring pair went from 7 to 6.15 um a side (0.102 to 0.079 pF), and `signoff sim signoff/slitone.toml tuning_10g` then gave lock_low_10g 4.840 GHz at slow and lock_high_10g 5.193 GHz at tt, against 4.836 and 5.198 GHz before the switches.
