Slitone tuning range at the band codes
.include $ROOT/benches/oscillator.inc

* KLU, which gives the same figures as the default solver in less time
.option klu

.control
set wr_singlescale
set wr_vecnames
option numdgt=8
save xdut.outp xdut.outn xdut.xbank.plate0p xdut.xbank.plate0n xdut.xbank.plate1p xdut.xbank.plate1n
+ band0 band1 vtune xdut.xbank.varp xdut.xbank.varn

* Run each band at both ends of the tuning range, from code 00 and the 0.2 V end
set band_order = ( 0 1 )
set tune_order = ( 0.2 1.6 )
set outp = xdut.outp
set outn = xdut.outn
set bank = xdut.xbank
* Largest step 40 ps: a run at 20 ps gave the same figures
set step = 5p
set max_step = 40p
* Lock range, and the spare and rises of the deck's own reading
set low = 2.45e9
set high = 2.55e9
set spare = 5e6
set rises = 31
source $ROOT/benches/tuning_runs.ngs
.endc
.end
