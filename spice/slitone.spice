* Slitone top level
* ipre is a port until the bias block sources the prescaler's reference
.subckt slitone vdd vss iref vtune band1 band0 rate clkp clkn div8 ipre
Xbias vdd vss iref vbp vgate vvar vmid ibuf idiv bias
Xcore vdd vss vbp vgate outp outn tail cs vco_core
Xbank vdd vss outp outn vtune band1 band0 vvar vco_bank
Xtank outp outn vss vss tank_coil
Xtail tail cs vss tail_coil
Xbuffer vdd vss outp outn clkp clkn ibuf vmid cml_buffer
Xprescaler vdd vss clkp clkn rate ipre divp divn prescaler
Xdivider vdd vss divp divn idiv div8 divider
.ends slitone
