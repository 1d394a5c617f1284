# Tank swing above its window at tt

The first core swung 2.08 to 2.27 Vpp at tt, above the 2.2 Vpp top of the swing window. The tank's loaded Q came out near 9 (Rp about 560 ohm) rather than the 400 ohm that the swing was sized for. The divider-loaded pair also draws its current in narrow pulses, which lifts the swing above (4/pi) I Rp.

A 2.2 kohm res_high_po across outp and outn (XRQ in the core) brings the swing to 1.80 Vpp at tt and keeps it at 1.35 to 2.21 Vpp over codes, tuning and corners in the core's development runs. It lowers the loaded Q to about 7.3, which the phase-noise estimate carries.
