* Slitone in its environment
* Every block, so that a configuration listing one cell still simulates the others
.include $ROOT/spice/bias.spice
.include $ROOT/spice/vco_core.spice
.include $ROOT/spice/vco_bank.spice
.include $ROOT/spice/vco_core_10g.spice
.include $ROOT/spice/vco_bank_10g.spice
.include $ROOT/spice/cml_buffer.spice
.include $ROOT/spice/prescaler.spice
.include $ROOT/spice/divider.spice
.include $ROOT/spice/coils.spice
.include $ROOT/spice/slitone.spice
.include $ROOT/benches/environment.inc

* Macro, with seeded noise in both tanks
* The noise's sample grid sets the solver's steps. A bench whose rows do not rest on the absolute
* frequency may hold it over 20 ps instead (noise_step=20p), at the same density. At the longer
* steps the solver reads a tank's frequency slightly low, which cancels where a count
* is compared with the frequency of the same waveform.
.param noise_step=10p
.param macro_noise_rms={tank_noise_rms * sqrt(10p / noise_step)}
Xdut vdd 0 iref vtune band1 band0 rate clkp clkn div8 slitone
Inoise xdut.outp xdut.outn dc 0 trrandom(2 {noise_step} 0 {macro_noise_rms} 0)
Inoise_10g xdut.outp_10g xdut.outn_10g dc 0 trrandom(2 {noise_step} 0 {macro_noise_rms} 0)

* Self-test flip-flop clock pin
Cdiv8 div8 0 15f
