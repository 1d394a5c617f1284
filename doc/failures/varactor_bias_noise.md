# Varactor bias-resistor noise too high

With 500 kohm bias resistors on the varactor source and drain nodes, their noise at 1 MHz times the 415 MHz/V tuning sensitivity at the C-V step gave about -117 dBc/Hz, too close to the -115 dBc/Hz that the design allows this term.

The resistors are now 1 Mohm, which gives about -122 dBc/Hz. The nodes then take about 5 us to settle after power-up, which the datasheet states.
