Slitone rate changes while powered, with the buffer and divider running
.include $ROOT/benches/macro.inc

.control
set wr_singlescale
set wr_vecnames
option numdgt=8
save xdut.outp xdut.outn xdut.outp_10g xdut.outn_10g

* Start at rate 0 from the supply ramp, select the 5 GHz core at 50 ns and the 2.5 GHz core at 110 ns,
* with the noise over 20 ps samples
alterparam powered=0
alterparam rate_first=50n
alterparam rate_second=110n
alterparam noise_step=20p
reset
tran 5p 170n 0 20p
let tank = v(xdut.outp) - v(xdut.outn)
let tank_10g = v(xdut.outp_10g) - v(xdut.outn_10g)
wrdata rate_change.txt tank tank_10g
.endc
.end
