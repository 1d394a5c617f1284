Slitone 5 GHz start-up from a 10 ns supply ramp
.include $ROOT/benches/oscillator.inc

.control
set wr_singlescale
set wr_vecnames
option numdgt=8

* Select the 5 GHz core
alterparam rate_set=1
save xdut.outp_10g xdut.outn_10g

* Ramp supply and reference from zero, with the noise over 20 ps samples
alterparam powered=0
alterparam noise_step=20p
reset
* Largest step 20 ps: a run at 10 ps gave the same figures
tran 2.5p 100n 0 20p
let tank = v(xdut.outp_10g) - v(xdut.outn_10g)
wrdata startup.txt tank
.endc
.end
