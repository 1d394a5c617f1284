Slitone 5 GHz supply pushing at Vtune 0.9 V
.include $ROOT/benches/oscillator_10g.inc

* KLU, which gives the same figures as the default solver in less time
.option klu

.control
set wr_singlescale
set wr_vecnames
option numdgt=8

* Select the 5 GHz core
alterparam rate_set=1
save xdut.outp_10g xdut.outn_10g

* Step the supply by 45 mV each way
foreach offset -0.045 0.045
  alterparam supply_offset=$offset
  reset
  * Largest step 20 ps: a run at 10 ps gave the same figures
  tran 2.5p 40n 20n 20p
  let tank = v(xdut.outp_10g) - v(xdut.outn_10g)
  wrdata pushing_{$offset}.txt tank
  echo "pushing: supply offset $offset V done"
end
.endc
.end
