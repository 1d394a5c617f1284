* Slitone in its environment
* Every block, so that a configuration listing one cell still simulates the others
.include $ROOT/spice/bias.spice
.include $ROOT/spice/vco_core.spice
.include $ROOT/spice/vco_bank.spice
.include $ROOT/spice/cml_buffer.spice
.include $ROOT/spice/divider.spice
.include $ROOT/spice/coils.spice
.include $ROOT/spice/slitone.spice
.include $ROOT/benches/environment.inc

* Macro
Xdut vdd 0 iref vtune band1 band0 rate clkp clkn div8 slitone
Inoise xdut.outp xdut.outn dc 0 trrandom(2 10p 0 {tank_noise_rms} 0)

* 5 GHz tank stand-in at the buffer's second input until that core lands
* The resistors give the DC path of the tank's centre tap, without which the operating point fails.
Ctank10gp xdut.outp_10g 0 10f
Ctank10gn xdut.outn_10g 0 10f
Rtank10gp xdut.outp_10g 0 10k
Rtank10gn xdut.outn_10g 0 10k

* Self-test flip-flop clock pin
Cdiv8 div8 0 15f
