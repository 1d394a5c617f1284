Slitone tuning curves of the four band codes
.include $ROOT/benches/macro.inc

.control
set wr_singlescale
set wr_vecnames
option numdgt=8
save xdut.outp xdut.outn

* Step Vtune over its range at each band code
foreach band1 0 1
  foreach band0 0 1
    foreach tune 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1.0 1.1 1.2 1.3 1.4 1.5 1.6
      alterparam band1_set=$band1
      alterparam band0_set=$band0
      alterparam vtune_set=$tune
      reset
      tran 5p 40n 20n
      let tank = v(xdut.outp) - v(xdut.outn)
      wrdata curve_{$band1}{$band0}_{$tune}.txt tank
    end
    echo "curves: band {$band1}{$band0} done"
  end
end
.endc
.end
