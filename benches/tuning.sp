Slitone tuning range at the band codes
.include $ROOT/benches/macro.inc

.control
set wr_singlescale
set wr_vecnames
option numdgt=8
save xdut.outp xdut.outn

* Run each band at both ends of the tuning range
foreach band1 0 1
  foreach band0 0 1
    foreach tune 0.2 1.6
      alterparam band1_set=$band1
      alterparam band0_set=$band0
      alterparam vtune_set=$tune
      reset
      tran 5p 40n 20n
      let tank = v(xdut.outp) - v(xdut.outn)
      wrdata tuning_{$band1}{$band0}_{$tune}.txt tank
      echo "tuning: band {$band1}{$band0} at $tune V done"
    end
  end
end
.endc
.end
