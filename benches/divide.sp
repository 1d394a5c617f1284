Divide bench: bias, CML buffer, prescaler mux and divider from a 2.9 GHz sine, then a still input

.param fin=2.9g amp=0.25 sine_end=40n ramp=1n

* supply, with a zero-volt sense source for each block
Vdd vdd 0 {vdd}
Vbiassense vdd vddbias 0
Vbufsense vdd vddbuf 0
Vpresense vdd vddpre 0
Vdivsense vdd vdddiv 0

* environment reference
Iref iref 0 100u
Rref iref 0 1meg

* rate pin at 0 V through its source impedance
Vrate rate_source 0 0
Rrate rate_source rate 1k

* blocks as in the macro
Xbias vddbias 0 iref rate vbp vbp_10g vgate vvar vvarlow vplate vmid ibuf idiv ipre boost boost_10g bias
Xbuf vddbuf 0 inp inn idlep idlen rate clkp clkn ibuf vmid cml_buffer
Xprescaler vddpre 0 clkp clkn rate ipre divp divn prescaler
Xdiv vdddiv 0 divp divn idiv div8 divider

* Idle 5 GHz tank at the buffer's second input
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
* and 2.5 ns at the divider's,
* as designed, so the still phase runs more than four of them before late edges are counted.

* seeded noise across the first latch, so that a still divider must hold against it
* It is held over 20 ps samples at the density of 3 uA rms over 10 ps, so that 8 ps steps need no cut
* at every sample.
.param latch_noise_rms={3u * sqrt(10p / 20p)}
Inoise xdiv.masterp xdiv.mastern dc 0 trrandom(2 20p 0 {latch_noise_rms} 0)

* KLU, which gives the same figures as the default solver in less time
.option klu

.control
save v(div8) v(clkp) v(clkn) v(divp) v(divn) v(iref) v(vmid) v(vdd) i(vbiassense) i(vbufsense) i(vpresense) i(vdivsense)
* Largest step 8 ps: runs at 4 ps with the latch noise over 10 ps, and at 2 ps, gave the ratio within
* 0.0001 and no late edges
tran 1p 65n 0 8p
let half = v(vdd)[0] / 2

* Ratio over eight div8 periods in the last part of the sine
meas tran span trig v(div8) val=$&half rise=1 td=15n targ v(div8) val=$&half rise=9 td=15n
let ratio = 2.9e9 * span / 8
echo "ratio = $&ratio"

* Count div8 rising edges after the still input has settled
let count = length(time)
let high = v(div8) gt half
let rises = high[1,count-1] gt high[0,count-2]
let late = time[1,count-1] gt 51n
let late_edges = mean(rises * late) * (count - 1)
echo "late_edges = $&late_edges"

* Take the smaller side's peak-to-peak swing of the CDR clock during the sine
meas tran clkp_high max v(clkp) from=30n to=40n
meas tran clkp_low min v(clkp) from=30n to=40n
meas tran clkn_high max v(clkn) from=30n to=40n
meas tran clkn_low min v(clkn) from=30n to=40n
let clkp_swing = clkp_high - clkp_low
let clkn_swing = clkn_high - clkn_low
let clock_swing_v = clkp_swing
if clkn_swing < clkp_swing
  let clock_swing_v = clkn_swing
end
echo "clock_swing_v = $&clock_swing_v"

* Take the smaller side's swing at the divider's clock input
meas tran divp_high max v(divp) from=30n to=40n
meas tran divp_low min v(divp) from=30n to=40n
meas tran divn_high max v(divn) from=30n to=40n
meas tran divn_low min v(divn) from=30n to=40n
let divp_swing = divp_high - divp_low
let divn_swing = divn_high - divn_low
let divider_clock_swing_v = divp_swing
if divn_swing < divp_swing
  let divider_clock_swing_v = divn_swing
end
echo "divider_clock_swing_v = $&divider_clock_swing_v"

* Duty cycle of the differential CDR clock over 40 cycles after 20 ns
* Start just after a falling crossing, so that each rise k comes before fall k
let clock = v(clkp) - v(clkn)
meas tran start_fall when clock=0 fall=1 td=20n
let start = start_fall + 10p
let cycle = 1
let high_time = 0
repeat 40
  meas tran rise_at when clock=0 rise=$&cycle td=$&start
  meas tran fall_at when clock=0 fall=$&cycle td=$&start
  let high_time = high_time + fall_at - rise_at
  if cycle = 1
    let first_rise = rise_at
  end
  let cycle = cycle + 1
end
meas tran last_rise when clock=0 rise=41 td=$&start
let duty_error_pct = abs(high_time / (last_rise - first_rise) - 0.5) * 100
echo "duty_error_pct = $&duty_error_pct"

* Report the iref pin voltage that the environment's sink must allow, and the buffer's input bias
meas tran iref_pin_v avg v(iref) from=20n to=40n
meas tran vmid_v avg v(vmid) from=20n to=40n

* Block currents during the sine, the prescaler's without its 100 uA reference
meas tran bias_current avg i(vbiassense) from=20n to=40n
meas tran buffer_current avg i(vbufsense) from=20n to=40n
meas tran prescaler_current avg i(vpresense) from=20n to=40n
meas tran divider_current avg i(vdivsense) from=20n to=40n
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
