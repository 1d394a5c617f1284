Slitone self-test in 10 Gb/s mode, whole circuit with the logic in d_cosim
.param count_min=78 count_max=82
.include $ROOT/benches/macro_10g.inc
.include $ROOT/benches/logic.inc

* KLU, which gives the same figures as the default solver in less time
.option klu

.control
set wr_singlescale
set wr_vecnames
option numdgt=8
save xdut.outp_10g xdut.outn_10g vdd#branch count7 count6 count5 count4 count3 count2 count1 count0 done pass fail window

* Select the 5 GHz core and measure once at code 1 and Vtune 0.9 V, with the noise over 20 ps samples
alterparam rate_set=1
alterparam noise_step=20p
reset
* End one ref_clk cycle after done rises, 45 cycles after test_en
tran 5p 370n 0 20p
let tank = v(xdut.outp_10g) - v(xdut.outn_10g)
let supply_current = -i(vdd)
wrdata selftest.txt tank supply_current count7 count6 count5 count4 count3 count2 count1 count0 done pass fail window
.endc
.end
