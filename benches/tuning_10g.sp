Slitone 5 GHz tuning range at the band codes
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

* Run each band at both ends of the tuning range
* A band whose top at Vtune 0.2 V lies under the lock range can never be the best band, since the
* frequency falls with Vtune, so its run at 1.6 V is left out. The threshold sits 0.2% under the
* range's top, and the post judges the skipped band from its own reading of the 0.2 V run.
foreach band1 0 1
  foreach band0 0 1
    set reaches = 1
    foreach tune 0.2 1.6
      if $reaches = 0
        echo "tuning: band {$band1}{$band0} tops out under 5.09 GHz, so $tune V is left out"
        break
      end
      alterparam band1_set=$band1
      alterparam band0_set=$band0
      alterparam vtune_set=$tune
      reset
      * Largest step 20 ps: a run at 40 ps gave the same figures
      tran 2.5p 40n 20n 20p
      let tank = v(xdut.outp_10g) - v(xdut.outn_10g)
      let oxide0 = max(abs(v(xdut.xbank_10g.plate0p) - v(band0)), abs(v(xdut.xbank_10g.plate0n) - v(band0)))
      let oxide1 = max(abs(v(xdut.xbank_10g.plate1p) - v(band1)), abs(v(xdut.xbank_10g.plate1n) - v(band1)))
      let varactor = max(abs(v(vtune) - v(xdut.xbank_10g.varp)), abs(v(vtune) - v(xdut.xbank_10g.varn)))
      wrdata tuning_{$band1}{$band0}_{$tune}.txt tank oxide0 oxide1 varactor
      echo "tuning: band {$band1}{$band0} at $tune V done"
      * Read the top over 60 cycles of the post's window
      meas tran first_rise when tank=0 rise=1 from=25n
      meas tran last_rise when tank=0 rise=61 from=25n
      let top = 60 / (last_rise - first_rise)
      if top < 5.09e9
        set reaches = 0
      end
    end
  end
end
.endc
.end
