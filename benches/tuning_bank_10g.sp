Slitone 5 GHz tuning range at the band codes, from the lowest code up
.include $ROOT/benches/oscillator_10g.inc

* KLU, which gives the same figures as the default solver in less time
.option klu

.control
set wr_singlescale
set wr_vecnames
option numdgt=8

* Select the 5 GHz core
alterparam rate_set=1
save xdut.outp_10g xdut.outn_10g xdut.xbank_10g.plate0p xdut.xbank_10g.plate0n xdut.xbank_10g.plate1p xdut.xbank_10g.plate1n
+ band0 band1 vtune xdut.xbank_10g.varp xdut.xbank_10g.varn

* Run each band at both ends of the tuning range, from code 00 and the 0.2 V end
* The drawn bank with the schematic core runs low, so its best band is code 00, and the other codes
* fall short at their 0.2 V end and are left out at 1.6 V.
set band_order = ( 0 1 )
set tune_order = ( 0.2 1.6 )
set outp = xdut.outp_10g
set outn = xdut.outn_10g
set bank = xdut.xbank_10g
* Largest step 20 ps, as in the 5 GHz tuning deck
set step = 2.5p
set max_step = 20p
* Lock range, and the spare and rises of the deck's own reading
set low = 4.90e9
set high = 5.10e9
set spare = 10e6
set rises = 61
source $ROOT/benches/tuning_runs.ngs
.endc
.end
