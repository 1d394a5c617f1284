Slitone 5 GHz start-up from a 10 ns supply ramp against the operating point
.include $ROOT/benches/oscillator_10g.inc

* KLU, which gives the same figures as the default solver in less time
.option klu

.control
set wr_singlescale
set wr_vecnames
option numdgt=8

* Select the 5 GHz core
alterparam rate_set=1
* Save the tank, the power-up pulse and the slow nodes that set the tank at code 1, whose band 1 is off
save xdut.outp_10g xdut.outn_10g xdut.boost_10g xdut.vvar xdut.vvarlow xdut.vgate xdut.vbp_10g xdut.xcore_10g.gatep
+ xdut.xcore_10g.gaten xdut.xbank_10g.varp xdut.xbank_10g.varn xdut.xbank_10g.varlowp xdut.xbank_10g.varlown
+ xdut.xbank_10g.plate1p xdut.xbank_10g.plate1n

* Run from the operating point, with the noise over 20 ps samples
alterparam powered=1
alterparam noise_step=20p
reset
* Largest step 20 ps: a run at 10 ps gave the same figures
tran 2.5p 60n 0 20p
let tank = v(xdut.outp_10g) - v(xdut.outn_10g)
wrdata steady.txt tank v(xdut.boost_10g) v(xdut.vvar) v(xdut.vvarlow) v(xdut.vgate) v(xdut.vbp_10g)
+ v(xdut.xcore_10g.gatep) v(xdut.xcore_10g.gaten) v(xdut.xbank_10g.varp) v(xdut.xbank_10g.varn)
+ v(xdut.xbank_10g.varlowp) v(xdut.xbank_10g.varlown) v(xdut.xbank_10g.plate1p) v(xdut.xbank_10g.plate1n)
echo "startup: operating point run done"

* Ramp supply and reference from zero, and run at least 40 ns past the pulse
alterparam powered=0
reset
tran 2.5p 80n 0 20p
let tank = v(xdut.outp_10g) - v(xdut.outn_10g)
wrdata startup.txt tank v(xdut.boost_10g) v(xdut.vvar) v(xdut.vvarlow) v(xdut.vgate) v(xdut.vbp_10g)
+ v(xdut.xcore_10g.gatep) v(xdut.xcore_10g.gaten) v(xdut.xbank_10g.varp) v(xdut.xbank_10g.varn)
+ v(xdut.xbank_10g.varlowp) v(xdut.xbank_10g.varlown) v(xdut.xbank_10g.plate1p) v(xdut.xbank_10g.plate1n)
echo "startup: ramp run done"
.endc
.end
