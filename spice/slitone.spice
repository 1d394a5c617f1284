* Slitone top level
.subckt slitone vdd vss iref vtune band1 band0 rate clkp clkn div8
Xbias vdd vss iref rate vbp vbp_10g vgate vvar vvarlow vplate vmid ibuf idiv ipre boost boost_10g bias
Xcore vdd vss vbp vgate outp outn tail cs boost vco_core
Xbank vdd vss outp outn vtune band1 band0 vvar vvarlow vplate boost vco_bank
Xtank outp outn vss vss tank_coil
Xtail tail cs vss tail_coil
Xcore_10g vdd vss vbp_10g vgate outp_10g outn_10g tail_10g cs_10g boost_10g vco_core_10g
Xbank_10g vdd vss outp_10g outn_10g vtune band1 band0 vvar vvarlow vplate boost_10g vco_bank_10g
Xtank_10g outp_10g outn_10g vss vss tank_coil_10g
Xtail_10g tail_10g cs_10g vss tail_coil_10g
Xbuffer vdd vss outp outn outp_10g outn_10g rate clkp clkn ibuf vmid cml_buffer
Xprescaler vdd vss clkp clkn rate ipre divp divn prescaler
Xdivider vdd vss divp divn idiv div8 divider
.ends slitone
