Slitone phase-noise estimate inputs at three tuning voltages
.param force_ohms=1e12
.include $ROOT/benches/oscillator.inc

* Probe current into the tank
Iprobe xdut.outn xdut.outp dc 0 ac 1

* Pair switch for the passive tank
* The pair's sources are shorted to ground during the .ac runs alone, so the tank is
* measured with every load but without the pair's negative resistance.
Rforce xdut.cs 0 {force_ohms}

.control
set wr_singlescale
set wr_vecnames
option numdgt=8
save xdut.outp xdut.outn

* Hold the tank noise over 20 ps samples at the same density in the transients. The estimate rests on
* swing and tuning slope, not on the absolute frequency, and it moved by 0.08 dB at most against 10 ps.
alterparam noise_step=20p

foreach tune 0.2 0.9 1.6
  alterparam vtune_set=$tune
  alterparam vtune_step=0
  alterparam force_ohms=1e12
  reset

  * Read the tank noise current and each device's noise terms at the operating point
  noise v(xdut.outp, xdut.outn) Iprobe dec 20 10k 10g 1
  setplot previous
  wrdata pn_tank_{$tune}.txt all

  * Read the noise on the tuning node and on both varactor sections' nodes
  noise v(vtune) Iprobe dec 2 1meg 10meg
  setplot previous
  wrdata pn_vtune_{$tune}.txt onoise_spectrum
  noise v(xdut.xbank.varp) Iprobe dec 2 1meg 10meg
  setplot previous
  wrdata pn_varp_{$tune}.txt onoise_spectrum
  noise v(xdut.xbank.varn) Iprobe dec 2 1meg 10meg
  setplot previous
  wrdata pn_varn_{$tune}.txt onoise_spectrum
  noise v(xdut.xbank.varlowp) Iprobe dec 2 1meg 10meg
  setplot previous
  wrdata pn_varlowp_{$tune}.txt onoise_spectrum
  noise v(xdut.xbank.varlown) Iprobe dec 2 1meg 10meg
  setplot previous
  wrdata pn_varlown_{$tune}.txt onoise_spectrum

  * Measure swing and frequency 50 mV each side of this point
  * Their means stand for the point itself, since both vary smoothly over 100 mV.
  foreach step -0.05 0.05
    alterparam vtune_step=$step
    reset
    * Largest step 40 ps: a run at 20 ps gave the same figures
    tran 5p 40n 20n 40p
    let tank = v(xdut.outp) - v(xdut.outn)
    wrdata pn_tran_{$tune}_{$step}.txt tank
  end

  * Sweep the passive tank
  alterparam vtune_step=0
  alterparam force_ohms=1m
  reset
  ac lin 2001 1.5g 4g
  let impedance = v(xdut.outp) - v(xdut.outn)
  let resistance = real(impedance)
  let reactance = imag(impedance)
  wrdata pn_ac_{$tune}.txt resistance reactance
  echo "phase_noise: Vtune $tune V done"
end
.endc
.end
