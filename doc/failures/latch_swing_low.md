# Divider dead at ss with low resistors and capacitors

At ss with the low resistor and capacitor corner, the CML latch swing fell to 0.37 V, too small for the converter, and the divider stopped.

The latch loads are now 1.11 kohm for a 0.5 V swing, and the hold pairs are 12 um wide.
