# Tuning span short on the extracted bank

The two-section bank was sized with the large-signal varactor estimate and with phase_noise and frequency-sweep decks run on the schematics plus the wiring of the f28f947 cells as lumped capacitors. Those decks gave code 1 a span of 11.0% at fast with 70 um sections. The drawn bank then held more wiring on each tank side than that estimate, from its second pair of coupling arrays and their longer risers, and code 1 ran at 2.459 GHz at tt and Vtune 0.9 V on the extracted cells with the old 4.3 um centring pair. To bring code 1 back to 2.50 GHz the centring pair was removed and the varactor fingers shrank from 5 to 4.7 um, which cut the span further.

On the extracted cells each corner still locks at code 1, but with less margin than one band step above 2.55 GHz. The figures come from `signoff sim signoff/slitone.toml tuning --corner tt,slow,fast -j 2` on commit 6e55a75 (a working commit that is not in the history), 16:09 to 16:33 UTC on 2026-12-24.

| Code 1 | tt | slow | fast |
|---|---|---|---|
| Vtune 0.2 V (GHz) | 2.600 | 2.565 | 2.635 |
| Vtune 1.6 V (GHz) | 2.380 | 2.370 | 2.397 |
| Margin below 2.45 GHz (MHz) | 70 | 80 | 53 |
| Margin above 2.55 GHz (MHz) | 50 | 15 | 85 |

This stands. A wider section needs fixed tank capacitance taken away first. C2 at 0.08 pF instead of 0.15 pF, with C1 shrunk to keep n at 0.85, frees about 60 fF a side, and coupling MIMs drawn with their bottom plates on the varactor nodes would move their plate parasitics off the tank.
