Slitone 5 GHz phase-noise estimate inputs at three tuning voltages
.param force_ohms=1e12
.include $ROOT/benches/oscillator_10g.inc

* Probe current into the tank
Iprobe xdut.outn_10g xdut.outp_10g dc 0 ac 1

* Pair switch for the passive tank
* The pair's sources are shorted to ground during the .ac runs alone, so the tank is
* measured with every load but without the pair's negative resistance.
Rforce xdut.cs_10g 0 {force_ohms}

.control
set wr_singlescale
set wr_vecnames
option numdgt=8

* Select the 5 GHz core
alterparam rate_set=1
save xdut.outp_10g xdut.outn_10g

* Hold the tank noise over 20 ps samples at the same density in the transients. The estimate rests on
* swing and tuning slope, not on the absolute frequency, and it moved by 0.08 dB at most against 10 ps.
alterparam noise_step=20p

foreach tune 0.2 0.9 1.6
  alterparam vtune_set=$tune
  alterparam vtune_step=0
  alterparam force_ohms=1e12
  reset

  * Read the tank noise current and each device's noise terms at the operating point
  noise v(xdut.outp_10g, xdut.outn_10g) Iprobe dec 20 10k 20g 1
  setplot previous
  wrdata pn_tank_{$tune}.txt all

  * Read the noise on the tuning node and on both varactor sections' nodes
  noise v(vtune) Iprobe dec 2 1meg 10meg
  setplot previous
  wrdata pn_vtune_{$tune}.txt onoise_spectrum
  noise v(xdut.xbank_10g.varp) Iprobe dec 2 1meg 10meg
  setplot previous
  wrdata pn_varp_{$tune}.txt onoise_spectrum
  noise v(xdut.xbank_10g.varn) Iprobe dec 2 1meg 10meg
  setplot previous
  wrdata pn_varn_{$tune}.txt onoise_spectrum
  noise v(xdut.xbank_10g.varlowp) Iprobe dec 2 1meg 10meg
  setplot previous
  wrdata pn_varlowp_{$tune}.txt onoise_spectrum
  noise v(xdut.xbank_10g.varlown) Iprobe dec 2 1meg 10meg
  setplot previous
  wrdata pn_varlown_{$tune}.txt onoise_spectrum

  * Measure swing and frequency 50 mV each side of this point
  * Their means stand for the point itself, since both vary smoothly over 100 mV.
  foreach step -0.05 0.05
    alterparam vtune_step=$step
    reset
    * Largest step 20 ps
    tran 2.5p 40n 20n 20p
    let tank = v(xdut.outp_10g) - v(xdut.outn_10g)
    wrdata pn_tran_{$tune}_{$step}.txt tank
  end

  * Sweep the passive tank
  alterparam vtune_step=0
  alterparam force_ohms=1m
  reset
  ac lin 2001 3g 8g
  let impedance = v(xdut.outp_10g) - v(xdut.outn_10g)
  let resistance = real(impedance)
  let reactance = imag(impedance)
  wrdata pn_ac_{$tune}.txt resistance reactance
  echo "phase_noise: Vtune $tune V done"
end
.endc
.end
