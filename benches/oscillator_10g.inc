* Slitone's oscillator at rate 1
* The 5 GHz benches whose rows measure a tank hold this form of the oscillator, in which the idle
* 2.5 GHz bank is simulated from a renamed copy of its schematic, without the drawn bank's wiring
* capacitors. At rate 1 that tank does not oscillate, and the bank reaches the running core only
* through vtune, vvar and the band pins, where its devices are the same in both netlists.
* Every block's file is included, so that a configuration listing one cell still simulates the others.
.include $ROOT/spice/bias.spice
.include $ROOT/spice/vco_core.spice
.include $ROOT/spice/vco_bank.spice
.include $ROOT/spice/vco_core_10g.spice
.include $ROOT/spice/vco_bank_10g.spice
.include $ROOT/spice/cml_buffer.spice
.include $ROOT/spice/prescaler.spice
.include $ROOT/spice/divider.spice
.include $ROOT/spice/coils.spice
.include $ROOT/build/benches/vco_bank_idle.spice
.include $ROOT/benches/environment.inc

* The oscillator of the oscillator environment with the idle 2.5 GHz bank from its schematic
.subckt oscillator_10g vdd vss iref vtune band1 band0 rate clkp clkn
Xbias vdd vss iref rate vbp vbp_10g vgate vvar vvarlow vplate vmid ibuf idiv ipre boost boost_10g bias
Xcore vdd vss vbp vgate outp outn tail cs boost vco_core
Xbank vdd vss outp outn vtune band1 band0 vvar vvarlow vplate boost vco_bank_idle
Xtank outp outn vss vss tank_coil
Xtail tail cs vss tail_coil
Xcore_10g vdd vss vbp_10g vgate outp_10g outn_10g tail_10g cs_10g boost_10g vco_core_10g
Xbank_10g vdd vss outp_10g outn_10g vtune band1 band0 vvar vvarlow vplate boost_10g vco_bank_10g
Xtank_10g outp_10g outn_10g vss vss tank_coil_10g
Xtail_10g tail_10g cs_10g vss tail_coil_10g
Xbuffer vdd vss outp outn outp_10g outn_10g rate clkp clkn ibuf vmid cml_buffer
.ends oscillator_10g

* Oscillator, with seeded noise in both tanks, as in the oscillator environment
.param noise_step=10p
.param oscillator_noise_rms={tank_noise_rms * sqrt(10p / noise_step)}
Xdut vdd 0 iref vtune band1 band0 rate clkp clkn oscillator_10g
Inoise xdut.outp xdut.outn dc 0 trrandom(2 {noise_step} 0 {oscillator_noise_rms} 0)
Inoise_10g xdut.outp_10g xdut.outn_10g dc 0 trrandom(2 {noise_step} 0 {oscillator_noise_rms} 0)
