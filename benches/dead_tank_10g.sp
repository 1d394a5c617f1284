Slitone self-test in 10 Gb/s mode with the 5 GHz tank coil left open
.param count_min=78 count_max=82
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
* Nothing here oscillates at RF unless the divider path rings, so the noise is held over 50 ps
* samples instead of 10 ps, at the same density (rms scaled by the square root of 10/50), which
* lets the solver take longer steps while still exciting a ring of up to 10 GHz.
.param dead_noise_rms={tank_noise_rms * sqrt(0.2)}
Xdut vdd 0 iref vtune band1 band0 rate clkp clkn div8 slitone
Inoise xdut.outp xdut.outn dc 0 trrandom(2 50p 0 {dead_noise_rms} 0)
Inoise_10g xdut.outp_10g xdut.outn_10g dc 0 trrandom(2 50p 0 {dead_noise_rms} 0)

* Self-test flip-flop clock pin
Cdiv8 div8 0 15f
.include $ROOT/benches/logic.inc

.control
set wr_singlescale
set wr_vecnames
option numdgt=8
save count7 count6 count5 count4 count3 count2 count1 count0 done pass fail window

* Select the 5 GHz core and open both halves of its coil from power-up
alterparam rate_set=1
reset
alter r.xdut.xtank_10g.rtankp resistance=1e12
alter r.xdut.xtank_10g.rtankn resistance=1e12
tran 5p 380n 0 40p
wrdata selftest.txt count7 count6 count5 count4 count3 count2 count1 count0 done pass fail window
.endc
.end
