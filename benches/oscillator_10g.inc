* Slitone's 5 GHz oscillator in its environment
* A first cut until the bias block with its second tail line and the mux buffer exist. Today's bias
* block feeds the 5 GHz core, since its vbp comes from the same diode as vbp_10g will, and each side
* of the 5 GHz tank is loaded by a cml_buffer input as the mux's 5 GHz pair. The idle 2.5 GHz bank
* and tank coil stay, so that vvar carries both banks' dividers as in the macro.
* Every block's file is included, so that a configuration listing one cell still simulates the others.
.include $ROOT/spice/bias.spice
.include $ROOT/spice/vco_core.spice
.include $ROOT/spice/vco_bank.spice
.include $ROOT/spice/vco_core_10g.spice
.include $ROOT/spice/vco_bank_10g.spice
.include $ROOT/spice/cml_buffer.spice
.include $ROOT/spice/divider.spice
.include $ROOT/spice/coils.spice
.include $ROOT/benches/environment.inc

.subckt oscillator_10g vdd vss iref vtune band1 band0 clkp clkn
Xbias vdd vss iref vbp vgate vvar vmid ibuf idiv bias
Xbank vdd vss outp outn vtune band1 band0 vvar vco_bank
Xtank outp outn vss vss tank_coil
Xcore_10g vdd vss vbp vgate outp_10g outn_10g tail_10g cs_10g vco_core_10g
Xbank_10g vdd vss outp_10g outn_10g vtune band1 band0 vvar vco_bank_10g
Xtank_10g outp_10g outn_10g vss vss tank_coil_10g
Xtail_10g tail_10g cs_10g vss tail_coil_10g
Xbuffer vdd vss outp_10g outn_10g clkp clkn ibuf vmid cml_buffer
.ends oscillator_10g

* Oscillator
Xdut vdd 0 iref vtune band1 band0 clkp clkn oscillator_10g
Inoise xdut.outp_10g xdut.outn_10g dc 0 trrandom(2 10p 0 {tank_noise_rms} 0)
