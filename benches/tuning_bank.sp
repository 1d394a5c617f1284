Slitone tuning range at the band codes, from the highest code down
.include $ROOT/benches/oscillator.inc

* KLU, which gives the same figures as the default solver in less time
.option klu

.control
set wr_singlescale
set wr_vecnames
option numdgt=8
save xdut.outp xdut.outn xdut.xbank.plate0p xdut.xbank.plate0n xdut.xbank.plate1p xdut.xbank.plate1n
+ band0 band1 vtune xdut.xbank.varp xdut.xbank.varn

* Run each band at both ends of the tuning range, from code 11 and the 1.6 V end
* The drawn bank alone with the schematic core runs high, so its best band is a high code.
set band_order = ( 1 0 )
set tune_order = ( 1.6 0.2 )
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
