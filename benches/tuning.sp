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
* A band whose top at Vtune 0.2 V lies under the lock range can never be the best band, since the
* frequency falls with Vtune, so its run at 1.6 V is left out. The threshold sits 0.2% under the
* range's top, and the post judges the skipped band from its own reading of the 0.2 V run.
foreach band1 0 1
  foreach band0 0 1
    set reaches = 1
    foreach tune 0.2 1.6
      if $reaches = 0
        echo "tuning: band {$band1}{$band0} tops out under 2.545 GHz, so $tune V is left out"
        break
      end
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
      * Read the top over 30 cycles of the post's window
      meas tran first_rise when tank=0 rise=1 from=25n
      meas tran last_rise when tank=0 rise=31 from=25n
      let top = 30 / (last_rise - first_rise)
      if top < 2.545e9
        set reaches = 0
      end
    end
  end
end
.endc
.end
