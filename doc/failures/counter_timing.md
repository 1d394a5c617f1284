# Self-test counter missed the div8 period

The div8-domain counter must close timing at 2.75 ns, the period of a 2.9 GHz input divided by 8. A plain saturating 8-bit counter mapped to sky130_fd_sc_hd had -0.42 ns of setup slack at ss_n40C_1v60 in a Yosys and OpenSTA estimate without wires, and -0.10 ns with the enable moved into a register. The incrementer and the saturation compare were too deep for X1 cells, whose clock-to-output delay alone is 0.75 ns.

The fix splits the counter into two 4-bit halves joined by a registered carry, with a sticky overflow bit that makes the sampled count 255. The same estimate then gave +0.63 ns with the 5% derate. The stock flow has not been run yet, so this slack is still an estimate before layout.
