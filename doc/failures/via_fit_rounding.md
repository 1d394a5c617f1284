# Source and drain strips left without vias

The first LVS of the drawn core found 221 pfet_01v8 in the layout against 3 in the schematic and 234 nets against 10. No strip of the pair or the tail source reached its met2 bus. The cut fitter compared the room inside a 0.26 um met1 strip, 0.15 um after the enclosures, with the 0.15 um via in floating point, found it a hair short and drew no via. DRC can't see a missing via.

The fitter now allows 1e-6 um of rounding, and LVS matches.
