Slitone 5 GHz start-up over 10 us, from the ramp and from the operating point
.include $ROOT/benches/oscillator_10g.inc

* KLU, which gives the same figures as the default solver in less time
.option klu

.control
set wr_singlescale
set wr_vecnames
option numdgt=8

* Select the 5 GHz core
alterparam rate_set=1
* Save the tank and the slow nodes that set the tank at code 1, and write the last microsecond alone
save xdut.outp_10g xdut.outn_10g xdut.boost_10g xdut.vvar xdut.vvarlow xdut.vgate xdut.vbp_10g xdut.xcore_10g.gatep
+ xdut.xcore_10g.gaten xdut.xbank_10g.varp xdut.xbank_10g.varn xdut.xbank_10g.varlowp xdut.xbank_10g.varlown
+ xdut.xbank_10g.plate1p xdut.xbank_10g.plate1n

* Run from the operating point, with the noise over 50 ps samples, since only the two runs are compared
alterparam powered=1
alterparam noise_step=50p
reset
tran 2.5p 10u 9u 25p
let tank = v(xdut.outp_10g) - v(xdut.outn_10g)
wrdata steady.txt tank v(xdut.boost_10g) v(xdut.vvar) v(xdut.vvarlow) v(xdut.vgate) v(xdut.vbp_10g)
+ v(xdut.xcore_10g.gatep) v(xdut.xcore_10g.gaten) v(xdut.xbank_10g.varp) v(xdut.xbank_10g.varn)
+ v(xdut.xbank_10g.varlowp) v(xdut.xbank_10g.varlown) v(xdut.xbank_10g.plate1p) v(xdut.xbank_10g.plate1n)
echo "startup_10us: operating point run done"

* Ramp supply and reference from zero in 10 ns
alterparam powered=0
reset
tran 2.5p 10u 9u 25p
let tank = v(xdut.outp_10g) - v(xdut.outn_10g)
wrdata startup.txt tank v(xdut.boost_10g) v(xdut.vvar) v(xdut.vvarlow) v(xdut.vgate) v(xdut.vbp_10g)
+ v(xdut.xcore_10g.gatep) v(xdut.xcore_10g.gaten) v(xdut.xbank_10g.varp) v(xdut.xbank_10g.varn)
+ v(xdut.xbank_10g.varlowp) v(xdut.xbank_10g.varlown) v(xdut.xbank_10g.plate1p) v(xdut.xbank_10g.plate1n)
echo "startup_10us: ramp run done"
.endc
.end
