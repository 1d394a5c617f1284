Divide bench at 10 Gb/s: bias, CML buffer, prescaler and divider from a 5.8 GHz sine, then a still input

.param fin=5.8g amp=0.25 sine_end=45n ramp=1n

* supply, with a zero-volt sense source for each block
Vdd vdd 0 {vdd}
Vbiassense vdd vddbias 0
Vbufsense vdd vddbuf 0
Vpresense vdd vddpre 0
Vdivsense vdd vdddiv 0

* environment reference
Iref iref 0 100u
Rref iref 0 1meg

* rate pin at vdd through its source impedance
Vrate rate_source 0 {vdd}
Rrate rate_source rate 1k

* blocks as in the macro, the sine on the buffer's 5 GHz input
Xbias vddbias 0 iref rate vbp vbp_10g vgate vvar vvarlow vplate vmid ibuf idiv ipre boost boost_10g bias
Xbuf vddbuf 0 idlep idlen inp inn rate clkp clkn ibuf vmid cml_buffer
Xprescaler vddpre 0 clkp clkn rate ipre divp divn prescaler
Xdiv vdddiv 0 divp divn idiv div8 divider

* Idle 2.5 GHz tank at the buffer's first input
.include $ROOT/benches/idle_tank.inc
Xidle idlep idlen idle_tank

* bias outputs that feed the oscillator here only see small loads
Cvbp vbp 0 100f
Cvgate vgate 0 100f
Cvvar vvar 0 100f

* CDR inputs and the self-test flip-flop clock pin with its wire
Cclkp clkp 0 50f
Cclkn clkn 0 50f
Cdiv8 div8 0 15f

* tank stand-in: two antiphase sines at 0 V DC through 50 ohm, ramped to zero after sine_end
Bsinep sinep 0 v = amp*sin(2*pi*fin*time)*min(1, max(0, (sine_end + ramp - time)/ramp))
Bsinen sinen 0 v = -amp*sin(2*pi*fin*time)*min(1, max(0, (sine_end + ramp - time)/ramp))
Rsourcep sinep inp 50
Rsourcen sinen inn 50

* The coupling time constants are 2.6 ns at the buffer input, 2.8 ns at the prescaler's clock
* and 2.5 ns at the divider's, so the still phase runs more than four of them before late edges are counted.

* seeded noise across the prescaler's first latch, so that a still prescaler must hold against it
* It is held over 20 ps samples at the density of 3 uA rms over 10 ps, so that 8 ps steps need no cut
* at every sample.
.param latch_noise_rms={3u * sqrt(10p / 20p)}
Inoise xprescaler.masterp xprescaler.mastern dc 0 trrandom(2 20p 0 {latch_noise_rms} 0)

* KLU, which gives the same figures as the default solver in less time
.option klu

.control
save v(div8) v(clkp) v(clkn) v(divp) v(divn) v(vdd) i(vbiassense) i(vbufsense) i(vpresense) i(vdivsense)
* Largest step 8 ps, as the divide bench
tran 1p 70n 0 8p
let half = v(vdd)[0] / 2

* Ratio over eight div8 periods in the last part of the sine
* The sine runs 5 ns longer than the divide bench's, and the span starts 5 ns later, because one
* mismatch sample's div8 phase still moved by 39 ps between 15 and 37 ns.
meas tran span trig v(div8) val=$&half rise=1 td=20n targ v(div8) val=$&half rise=9 td=20n
let ratio = 5.8e9 * span / 8
echo "ratio = $&ratio"

* Count div8 rising edges after the still input has settled
let count = length(time)
let high = v(div8) gt half
let rises = high[1,count-1] gt high[0,count-2]
let late = time[1,count-1] gt 56n
let late_edges = mean(rises * late) * (count - 1)
echo "late_edges = $&late_edges"

* Take the smaller side's peak-to-peak swing of the CDR clock during the sine
meas tran clkp_high max v(clkp) from=35n to=45n
meas tran clkp_low min v(clkp) from=35n to=45n
meas tran clkn_high max v(clkn) from=35n to=45n
meas tran clkn_low min v(clkn) from=35n to=45n
let clkp_swing = clkp_high - clkp_low
let clkn_swing = clkn_high - clkn_low
let clock_swing_v = clkp_swing
if clkn_swing < clkp_swing
  let clock_swing_v = clkn_swing
end
echo "clock_swing_v = $&clock_swing_v"

* Take the smaller side's swing at the divider's clock input
meas tran divp_high max v(divp) from=35n to=45n
meas tran divp_low min v(divp) from=35n to=45n
meas tran divn_high max v(divn) from=35n to=45n
meas tran divn_low min v(divn) from=35n to=45n
let divp_swing = divp_high - divp_low
let divn_swing = divn_high - divn_low
let divider_clock_swing_v = divp_swing
if divn_swing < divp_swing
  let divider_clock_swing_v = divn_swing
end
echo "divider_clock_swing_v = $&divider_clock_swing_v"

* Block currents during the sine, the prescaler's without its 100 uA reference
meas tran bias_current avg i(vbiassense) from=25n to=45n
meas tran buffer_current avg i(vbufsense) from=25n to=45n
meas tran prescaler_current avg i(vpresense) from=25n to=45n
meas tran divider_current avg i(vdivsense) from=25n to=45n
let idd_bias_ma = bias_current * 1e3
let idd_buffer_ma = buffer_current * 1e3
let idd_prescaler_ma = prescaler_current * 1e3
let idd_divider_ma = divider_current * 1e3
echo "idd_bias_ma = $&idd_bias_ma"
echo "idd_buffer_ma = $&idd_buffer_ma"
echo "idd_prescaler_ma = $&idd_prescaler_ma"
echo "idd_divider_ma = $&idd_divider_ma"

.endc

.end
