Slitone band plate settling after power-up and after a band change
.include $ROOT/benches/oscillator.inc

* KLU, which gives the same figures as the default solver in less time
.option klu

.control
set wr_singlescale
set wr_vecnames
option numdgt=8
save vdd xdut.xbank.plate0p xdut.xbank.plate0n xdut.xbank.plate1p xdut.xbank.plate1n

* Take the supply level for the band pins
op
let supply = v(vdd)
set supply = "$&supply"

* Power up at code 0, so that all four plates charge from 0 V, with the noise over 40 ps samples
* The plates settle through their resistors, and the settling times moved by 4 ns at most against 20 ps.
alterparam powered=0
alterparam band1_set=0
alterparam noise_step=40p
alterparam band0_set=0
reset
* Largest step 40 ps: a run at 20 ps gave the same figures
tran 5p 250n 0 40p
linearize
echo "band_settle: power-up run done"

* Find when each plate's 4 ns average last left 5% of its level over the last 20 ns
let span = length(time)
let settled = 0
let level = 10
let lowest = 10
foreach plate xdut.xbank.plate0p xdut.xbank.plate0n xdut.xbank.plate1p xdut.xbank.plate1n
  let trace = v($plate)
  let final = mean(trace[span - 4000, span - 1])
  let index = 0
  while index < span - 800
    if abs(mean(trace[index, index + 800]) - final) > 0.05 * final
      if time[index + 800] > settled
        let settled = time[index + 800]
      end
    end
    let index = index + 400
  end
  if final < level
    let level = final
  end
  if vecmin(trace[span - 4000, span - 1]) < lowest
    let lowest = vecmin(trace[span - 4000, span - 1])
  end
  echo "band_settle: $plate at $&final V"
end
let power_up_ns = settled * 1e9
echo "power_up_ns = $&power_up_ns"
echo "plate_level_v = $&level"
echo "plate_low_v = $&lowest"

* Run settled at code 3, then turn both bands off at 40 ns
alterparam powered=1
alterparam band1_set=1
alterparam band0_set=1
reset
alter @vband1[pwl] = [ 0 $supply 40n $supply 40.2n 0 ]
alter @vband0[pwl] = [ 0 $supply 40n $supply 40.2n 0 ]
* Largest step 40 ps: a run at 20 ps gave the same figures
tran 5p 240n 0 40p
linearize
echo "band_settle: band change run done"

* Find the same from the band change on
let span = length(time)
let settled = 40e-9
foreach plate xdut.xbank.plate0p xdut.xbank.plate0n xdut.xbank.plate1p xdut.xbank.plate1n
  let trace = v($plate)
  let final = mean(trace[span - 4000, span - 1])
  let index = 8000
  while index < span - 800
    if abs(mean(trace[index, index + 800]) - final) > 0.05 * final
      if time[index + 800] > settled
        let settled = time[index + 800]
      end
    end
    let index = index + 400
  end
end
let band_change_ns = settled * 1e9 - 40
echo "band_change_ns = $&band_change_ns"
.endc
.end
