* Slitone top level
.subckt slitone vdd vss iref vtune band1 band0 rate clkp clkn div8
Xbias vdd vss iref rate vbp vbp_10g vgate vvar vmid ibuf idiv ipre bias
Xcore vdd vss vbp vgate outp outn tail cs vco_core
Xbank vdd vss outp outn vtune band1 band0 vvar vco_bank
Xtank outp outn vss vss tank_coil
Xtail tail cs vss tail_coil
Xbuffer vdd vss outp outn outp_10g outn_10g rate clkp clkn ibuf vmid cml_buffer
Xdivider vdd vss clkp clkn idiv div8 divider
.ends slitone
