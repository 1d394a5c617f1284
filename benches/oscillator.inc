* Slitone's oscillator in its environment
* The benches whose rows measure the tank hold the macro without its divider. The tank is loaded
* by its next stage, the CML buffer, and the buffer by the CDR's input. The divider's bias branch
* is left open. The subcircuit keeps the macro's instance names, so the probes are the same.
* Every block's file is included, so that a configuration listing one cell still simulates the others.
.include $ROOT/spice/bias.spice
.include $ROOT/spice/vco_core.spice
.include $ROOT/spice/vco_bank.spice
.include $ROOT/spice/cml_buffer.spice
.include $ROOT/spice/divider.spice
.include $ROOT/spice/coils.spice
.include $ROOT/benches/environment.inc

* The macro's top level without Xdivider, which the tests hold to spice/slitone.spice
.subckt oscillator vdd vss iref vtune band1 band0 rate clkp clkn
Xbias vdd vss iref rate vbp vbp_10g vgate vvar vmid ibuf idiv ipre bias
Xcore vdd vss vbp vgate outp outn tail cs vco_core
Xbank vdd vss outp outn vtune band1 band0 vvar vco_bank
Xtank outp outn vss vss tank_coil
Xtail tail cs vss tail_coil
Xbuffer vdd vss outp outn outp_10g outn_10g rate clkp clkn ibuf vmid cml_buffer
.ends oscillator

* Oscillator
Xdut vdd 0 iref vtune band1 band0 rate clkp clkn oscillator
Inoise xdut.outp xdut.outn dc 0 trrandom(2 10p 0 {tank_noise_rms} 0)

* 5 GHz tank stand-in at the buffer's second input until that core lands
* The resistors give the DC path of the tank's centre tap, without which the operating point fails.
Ctank10gp xdut.outp_10g 0 10f
Ctank10gn xdut.outn_10g 0 10f
Rtank10gp xdut.outp_10g 0 10k
Rtank10gn xdut.outn_10g 0 10k
