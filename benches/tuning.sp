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

* Run each band at both ends of the tuning range
foreach band1 0 1
  foreach band0 0 1
    foreach tune 0.2 1.6
      alterparam band1_set=$band1
      alterparam band0_set=$band0
      alterparam vtune_set=$tune
      reset
      * Largest step 40 ps: a run at 20 ps gave the same figures
      tran 5p 40n 20n 40p
      let tank = v(xdut.outp) - v(xdut.outn)
      let oxide0 = max(abs(v(xdut.xbank.plate0p) - v(band0)), abs(v(xdut.xbank.plate0n) - v(band0)))
      let oxide1 = max(abs(v(xdut.xbank.plate1p) - v(band1)), abs(v(xdut.xbank.plate1n) - v(band1)))
      let varactor = max(abs(v(vtune) - v(xdut.xbank.varp)), abs(v(vtune) - v(xdut.xbank.varn)))
      wrdata tuning_{$band1}{$band0}_{$tune}.txt tank oxide0 oxide1 varactor
      echo "tuning: band {$band1}{$band0} at $tune V done"
    end
  end
end
.endc
.end
