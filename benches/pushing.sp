Slitone supply pushing at Vtune 0.9 V
.include $ROOT/benches/oscillator.inc

* KLU, which gives the same figures as the default solver in less time
.option klu

.control
set wr_singlescale
set wr_vecnames
option numdgt=8
save xdut.outp xdut.outn

* Step the supply by 45 mV each way
foreach offset -0.045 0.045
  alterparam supply_offset=$offset
  reset
  * Largest step 40 ps: a run at 20 ps gave the same figures
  tran 5p 40n 20n 40p
  let tank = v(xdut.outp) - v(xdut.outn)
  wrdata pushing_{$offset}.txt tank
  echo "pushing: supply offset $offset V done"
end
.endc
.end
