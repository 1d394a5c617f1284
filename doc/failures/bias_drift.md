# Bias nets still drifting at the end of the start-up run

In the supply-ramp run, vmid and the pair's gates were still moving at 100 ns, because of their RC time constants (about 100 ns on vmid).

The vmid leg now runs 100 uA into 9.9 kohm with 3 pF, the gate resistors fell from 20 to 12 kohm, and the resistor between iref and vbp from 2.3 kohm to 360 ohm.
