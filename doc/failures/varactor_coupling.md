# Varactor coupling MIM too small

The coupling MIM was sized at four times the varactor capacitance seen from its gate (0.73 pF), which made it only 3.4 times the 1.06 pF seen from the source and drain in inversion, the side the MIM actually faces.

The coupling MIMs are now 4.8 pF, four and a half times the larger value.
