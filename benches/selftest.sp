Slitone self-test in test mode, whole circuit with the logic in d_cosim
.param count_min=78 count_max=82
.include $ROOT/benches/macro.inc
.include $ROOT/benches/logic.inc

* KLU, which gives the same figures as the default solver in less time
.option klu

.control
set wr_singlescale
set wr_vecnames
option numdgt=8
save xdut.outp xdut.outn vdd#branch count7 count6 count5 count4 count3 count2 count1 count0 done pass fail window

* Measure once at code 1 and Vtune 0.9 V, with the noise over 20 ps samples
alterparam noise_step=20p
reset
* Largest step 40 ps: a run at 20 ps gave the same figures
* End one ref_clk cycle after done rises, 45 cycles after test_en
tran 5p 370n 0 40p
let tank = v(xdut.outp) - v(xdut.outn)
let supply_current = -i(vdd)
wrdata selftest.txt tank supply_current count7 count6 count5 count4 count3 count2 count1 count0 done pass fail window
.endc
.end
