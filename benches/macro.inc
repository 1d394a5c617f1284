* Slitone in its environment
* Every block, so that a configuration listing one cell still simulates the others
.include $ROOT/spice/bias.spice
.include $ROOT/spice/vco_core.spice
.include $ROOT/spice/vco_bank.spice
.include $ROOT/spice/cml_buffer.spice
.include $ROOT/spice/prescaler.spice
.include $ROOT/spice/divider.spice
.include $ROOT/spice/coils.spice
.include $ROOT/spice/slitone.spice
.include $ROOT/benches/environment.inc

* The bias block does not yet source the prescaler's reference, so a bench source feeds ipre.
Ipre vdd ipre 100u

* rate pin at 0 V through its source impedance
Vrate rate_source 0 0
Rrate rate_source rate 1k

* Macro
Xdut vdd 0 iref vtune band1 band0 rate clkp clkn div8 ipre slitone
Inoise xdut.outp xdut.outn dc 0 trrandom(2 10p 0 {tank_noise_rms} 0)

* Self-test flip-flop clock pin
Cdiv8 div8 0 15f
