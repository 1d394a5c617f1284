Slitone start-up from a 10 ns supply ramp
.include $ROOT/benches/macro.inc

.control
set wr_singlescale
set wr_vecnames
option numdgt=8
save xdut.outp xdut.outn

* Ramp supply and reference from zero
alterparam powered=0
reset
tran 5p 100n
let tank = v(xdut.outp) - v(xdut.outn)
wrdata startup.txt tank
.endc
.end
