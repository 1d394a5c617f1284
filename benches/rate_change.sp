Slitone rate changes while powered, with the buffer and divider running
.include $ROOT/benches/macro.inc

* KLU, which gives the same figures as the default solver in less time
.option klu

.control
set wr_singlescale
set wr_vecnames
option numdgt=8
save xdut.outp xdut.outn xdut.outp_10g xdut.outn_10g

* Start at rate 0 from the operating point, as in a macro long past its power-up, select the 5 GHz
* core at 50 ns and the 2.5 GHz core at 110 ns, with the noise over 40 ps samples
alterparam powered=1
alterparam rate_first=50n
alterparam rate_second=110n
alterparam noise_step=40p
reset
tran 5p 170n 0 20p
let tank = v(xdut.outp) - v(xdut.outn)
let tank_10g = v(xdut.outp_10g) - v(xdut.outn_10g)
wrdata rate_change.txt tank tank_10g
.endc
.end
