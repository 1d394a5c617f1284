# Buffer tail near zero with low resistors at slow and cold

At ss, 1.71 V and -40 C with the low-corner resistors, vmid, then a mirrored 100 uA into 9.9 kohm, fell to 0.79 V while the buffer pair's Vgs stayed near 0.77 V. The buffer tail sat at 0.02 V and the CDR clock swing fell to 0.34 V a side. vmid followed the resistors while the pair's Vgs followed the threshold, so the two moved apart where the process and passive corners cross.

vmid is now a 1.65 kohm resistor over an nfet_01v8 diode at the buffer pair's current density, so the pair's input common mode follows its own Vgs and the tail keeps about the resistor's drop. The bias sizing script estimates that drop at 0.14 to 0.16 V at the three sign-off corners. In the crossing run of 2026-12-24 (`make crossings`), the same corner gives vmid 1.01 V and a clock swing of 0.45 V a side.
