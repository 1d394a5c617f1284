Slitone start-up from a 1 us supply ramp against the operating point
.include $ROOT/benches/oscillator.inc

* KLU, which gives the same figures as the default solver in less time
.option klu

.control
set wr_singlescale
set wr_vecnames
option numdgt=8

* Save the tank, the power-up pulse and the slow nodes that set the tank at code 1
save xdut.outp xdut.outn xdut.boost xdut.vvar xdut.vvarlow xdut.vgate xdut.vbp xdut.xcore.gatep xdut.xcore.gaten
+ xdut.xbank.varp xdut.xbank.varn xdut.xbank.varlowp xdut.xbank.varlown xdut.xbank.plate1p xdut.xbank.plate1n

* Run from the operating point, with the noise over 20 ps samples
alterparam powered=1
alterparam noise_step=20p
reset
tran 5p 60n 0 40p
let tank = v(xdut.outp) - v(xdut.outn)
wrdata steady.txt tank v(xdut.boost) v(xdut.vvar) v(xdut.vvarlow) v(xdut.vgate) v(xdut.vbp) v(xdut.xcore.gatep)
+ v(xdut.xcore.gaten) v(xdut.xbank.varp) v(xdut.xbank.varn) v(xdut.xbank.varlowp) v(xdut.xbank.varlown)
+ v(xdut.xbank.plate1p) v(xdut.xbank.plate1n)
echo "startup_1us: operating point run done"

* Ramp supply and reference over 1 us, and run 200 ns past the ramp
alterparam powered=0
alterparam ramp_time=1u
reset
tran 5p 1.2u 0 40p
let tank = v(xdut.outp) - v(xdut.outn)
wrdata startup.txt tank v(xdut.boost) v(xdut.vvar) v(xdut.vvarlow) v(xdut.vgate) v(xdut.vbp) v(xdut.xcore.gatep)
+ v(xdut.xcore.gaten) v(xdut.xbank.varp) v(xdut.xbank.varn) v(xdut.xbank.varlowp) v(xdut.xbank.varlown)
+ v(xdut.xbank.plate1p) v(xdut.xbank.plate1n)
echo "startup_1us: ramp run done"
.endc
.end
