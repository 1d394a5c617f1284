* Slitone's oscillator in its environment
* The benches whose rows measure a tank hold the macro without its prescaler and divider. Each tank
* is loaded by the CML buffer, and the buffer by the CDR's input. The divider path's bias branches
* are left open. The subcircuit keeps the macro's instance names, so the probes are the same, and a
* bench selects the 5 GHz core with rate_set=1.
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
.include $ROOT/benches/environment.inc

* The macro's top level without Xprescaler and Xdivider, which the tests hold to spice/slitone.spice
.subckt oscillator vdd vss iref vtune band1 band0 rate clkp clkn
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
.ends oscillator

* Oscillator, with seeded noise in both tanks
* The noise's sample grid sets the solver's steps. A bench whose rows do not rest on a tank's
* frequency may hold it over 20 ps instead (noise_step=20p), at the same density, since the
* longer steps only move the frequency that the solver reads.
.param noise_step=10p
.param oscillator_noise_rms={tank_noise_rms * sqrt(10p / noise_step)}
Xdut vdd 0 iref vtune band1 band0 rate clkp clkn oscillator
Inoise xdut.outp xdut.outn dc 0 trrandom(2 {noise_step} 0 {oscillator_noise_rms} 0)
Inoise_10g xdut.outp_10g xdut.outn_10g dc 0 trrandom(2 {noise_step} 0 {oscillator_noise_rms} 0)
