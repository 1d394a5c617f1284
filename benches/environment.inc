* Slitone's environment: supply, reference, pins and the CDR's input

* Operating point
.param vtune_set=0.9 vtune_step=0 band1_set=0 band0_set=1 supply_offset=0 powered=1
* The rate pin changes at rate_first and back at rate_second, after any run unless a bench sets them
.param rate_set=0 rate_first=1 rate_second=2
* The supply and the pins ramp from zero over ramp_time when powered=0
.param ramp_time=10n

* Tank noise, seeded
* The rms value makes the density of the tank noise that the phase_noise bench reads from .noise
* (about 6 pA/rtHz) over a 10 ps sample.
.param tank_noise_rms=1.5u

* Supply
Vdd vdd 0 pwl(0 {(vdd + supply_offset) * powered} {ramp_time} {vdd + supply_offset})

* Reference current sunk by the environment, ramped with the supply
Iref iref 0 pwl(0 {100u * powered} {ramp_time} 100u)
Rref iref 0 1meg

* Tuning voltage and band pins through their source impedance
Vtune tune_source 0 {vtune_set + vtune_step}
Rtune tune_source vtune 1k
Vband1 band1_source 0 pwl(0 {band1_set * vdd * powered} {ramp_time} {band1_set * vdd})
Rband1 band1_source band1 1k
Vband0 band0_source 0 pwl(0 {band0_set * vdd * powered} {ramp_time} {band0_set * vdd})
Rband0 band0_source band0 1k

* Rate pin through its source impedance
Vrate rate_source 0 pwl(0 {rate_set * vdd * powered} {ramp_time} {rate_set * vdd} {rate_first} {rate_set * vdd}
+ {rate_first + 200p} {(1 - rate_set) * vdd} {rate_second} {(1 - rate_set) * vdd} {rate_second + 200p} {rate_set * vdd})
Rrate rate_source rate 1k

* CDR clock input
Cclkp clkp 0 50f
Cclkn clkn 0 50f
