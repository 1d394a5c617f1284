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
* The best band covers the lock range with most room at either end. The frequency falls with
* Vtune, so one end's room past its own edge of the range bounds the band's room. A band whose
* first end leaves less room than the best band so far is not run at its other end. The deck reads
* the room here with 5 MHz to spare, and the post judges each band left out again from
* its own reading. The margin's range is the lock range widened alike at both ends, so it ranks the
* bands the same.
set best = -1e12
foreach band1 0 1
  foreach band0 0 1
    set reaches = 1
    set first = 1
    foreach tune 0.2 1.6
      if $reaches = 0
        echo "tuning: band {$band1}{$band0} leaves less room than the best band, so $tune V is left out"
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
      * Read the frequency over 30 cycles of the post's window
      meas tran first_rise when tank=0 rise=1 from=25n
      meas tran last_rise when tank=0 rise=31 from=25n
      let frequency = 30 / (last_rise - first_rise)
      * Take this end's room past its own edge of the range
      if $tune < 1
        let room = frequency - 2.55e9
      else
        let room = 2.45e9 - frequency
      end
      if $first = 1
        * Keep the first end's room, and leave out the other end where it cannot beat the best band
        set bound = "$&room"
        set first = 0
        if room + 5e6 < $best
          set reaches = 0
        end
      else
        * Keep the band's room where it is the best so far
        if $bound < room
          let room = $bound
        end
        if room > $best
          set best = "$&room"
        end
      end
    end
  end
end
.endc
.end
