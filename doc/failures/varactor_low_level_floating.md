# Low varactor section left floating

The first netlist of the two-section bank tied the low section's bias resistors to vgate, which had been the planned source of its level. When the level moved to a divider on vvar inside the bank, the last segment of each low bias resistor still named vgate, which was no longer a port of vco_bank. ngspice took it as a floating inner net, so the low section's source and drain sat near 0 V through gmin. A phase_noise deck run on that netlist (schematic with the drawn cells' wiring added as lumped capacitors, fast, 2026-12-24 near 15:18 UTC) read a flat tuning sensitivity of 162 to 183 MHz/V, which the design could not give.

The LVS match of the drawn bank found the extra net, and the netlist now ends both low bias resistors on lowlevel, the divider's tap. The same deck then read 256 MHz/V at Vtune 0.9 V with 80 um sections, and the sections became 70 um.
