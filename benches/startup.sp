Slitone start-up from a 10 ns supply ramp
.include $ROOT/benches/oscillator.inc

.control
set wr_singlescale
set wr_vecnames
option numdgt=8
save xdut.outp xdut.outn

* Ramp supply and reference from zero, with the noise over 20 ps samples
alterparam powered=0
alterparam noise_step=20p
reset
* Largest step 40 ps: a run at 20 ps gave the same figures
tran 5p 100n 0 40p
let tank = v(xdut.outp) - v(xdut.outn)
wrdata startup.txt tank
.endc
.end
