Slitone self-test in 10 Gb/s mode with the 5 GHz tank coil left open
.param count_min=78 count_max=82
.include $ROOT/benches/macro_10g.inc
.include $ROOT/benches/logic.inc

* KLU, which gives the same figures as the default solver in less time
.option klu

.control
set wr_singlescale
set wr_vecnames
option numdgt=8
save count7 count6 count5 count4 count3 count2 count1 count0 done pass fail window

* Select the 5 GHz core and open both halves of its coil from power-up
* Nothing here oscillates at RF unless the divider path rings, so the tank noise is held over
* 50 ps samples at the same density, which lets the solver take longer steps while still exciting
* a ring of up to 10 GHz.
alterparam rate_set=1
alterparam noise_step=50p
reset
alter r.xdut.xtank_10g.rtankp resistance=1e12
alter r.xdut.xtank_10g.rtankn resistance=1e12
* End one ref_clk cycle after done rises, 45 cycles after test_en
tran 5p 370n 0 40p
wrdata selftest.txt count7 count6 count5 count4 count3 count2 count1 count0 done pass fail window
.endc
.end
