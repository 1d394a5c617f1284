Slitone prescaler, divider and counter at 10 Gb/s driven by a 5.8 GHz bench sine
.param count_min=90 count_max=95
.include $ROOT/benches/logic.inc
Vdd vdd 0 {vdd}

* Reference current sunk by the environment
Iref iref 0 100u
Rref iref 0 1meg
Xbias vdd 0 iref rate vbp vbp_10g vgate vvar vvarlow vplate vmid ibuf idiv ipre boost boost_10g bias

* rate pin at vdd through its source impedance
Vrate rate_source 0 {vdd}
Rrate rate_source rate 1k

* Differential 1.0 Vpp sine from a 50 ohm source at the buffer input
Vsine_p sine_p 0 sin(0 0.25 5.8g)
Rsine_p sine_p inp 50
Vsine_n sine_n 0 sin(0 -0.25 5.8g)
Rsine_n sine_n inn 50

* Buffer, prescaler and divider as in the macro, with their loads, the sine on the buffer's 5 GHz input
Xbuffer vdd 0 idlep idlen inp inn rate clkp clkn ibuf vmid cml_buffer
Xprescaler vdd 0 clkp clkn rate ipre divp divn prescaler
Xdivider vdd 0 divp divn idiv div8 divider
* Idle 2.5 GHz tank at the buffer's first input
.include $ROOT/benches/idle_tank.inc
Xidle idlep idlen idle_tank

Cclkp clkp 0 50f
Cclkn clkn 0 50f
Cdiv8 div8 0 15f

* KLU, which gives the same figures as the default solver in less time
.option klu

.control
set wr_singlescale
set wr_vecnames
option numdgt=8
save div8 count7 count6 count5 count4 count3 count2 count1 count0 done pass fail
* Largest step 10 ps for the 5.8 GHz clock
* End one ref_clk cycle after done rises, 45 cycles after test_en
tran 5p 370n 0 10p
wrdata overdrive.txt div8 count7 count6 count5 count4 count3 count2 count1 count0 done pass fail
.endc
.end
