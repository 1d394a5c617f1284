* CML prescaler and rate selection

.subckt prescaler vdd vss clkp clkn rate ipre divp divn

* rate complement, a static pin
XMrateinvn ratebar rate vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMrateinvp ratebar rate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* clock coupling from the buffer, 527 fF against about 40 fF of clock gates, 0.93 of the swing reaches them
XCclockp clkp clockp sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XCclockn clkn clockn sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* clock-gate bias, 5.0 kohm, 2.8 ns with the coupling MIM
XRclockp clockp ipre vss sky130_fd_pr__res_high_po w=0.35 l=4.06
XRclockn clockn biaslow vss sky130_fd_pr__res_high_po w=0.35 l=4.06

* Keep clockp 92 mV above clockn (101 mV at slow, 36% of the gate peak from the smallest swing), so that
* a still clock, as with a dead tank, leaves the master transparent and the slave holding instead of
* letting the two latches run as a ring. ipre flows through the string into the diode.
XRoffset ipre biaslow vss sky130_fd_pr__res_high_po w=1.41 l=2.8
XRstring biaslow ndiode vss sky130_fd_pr__res_high_po w=1.41 l=6.01
XCbiashigh ipre vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCbiaslow biaslow vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* tail reference, 100 uA at gm/ID 12
XMprediode ndiode ndiode vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16

* latch tail line, on at rate 1 and held at vss at rate 0, so the latches draw nothing at rate 0
XMlatchpass ndiode rate latchgate vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMlatchoff latchgate ratebar vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* master latch, transparent while clockp is high
* loads 1.1 kohm, 0.77 V at DC and about 0.5 V at 2.9 GHz into the output stage, tail 7 x ipre,
* track and hold pairs 8 um for little load on the outputs, hold pair at gm R 2 (fast),
* clock pair at gm/ID 12 so the offset steers it
XRmasterp vdd masterp vss sky130_fd_pr__res_high_po w=2.85 l=8.4
XRmastern vdd mastern vss sky130_fd_pr__res_high_po w=2.85 l=8.4
XMmastertrackp mastern slaven mastertrack vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
XMmastertrackn masterp slavep mastertrack vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
XMmasterholdp mastern masterp masterhold vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
XMmasterholdn masterp mastern masterhold vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
XMmasterclocktrack mastertrack clockp mastertail vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=4 ad=6.96 as=6.96 pd=50.32 ps=50.32
XMmasterclockhold masterhold clockn mastertail vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=4 ad=6.96 as=6.96 pd=50.32 ps=50.32
XMmastertail mastertail latchgate vss vss sky130_fd_pr__nfet_01v8 w=112 l=0.5 nf=14 ad=32.48 as=32.48 pd=232.12 ps=232.12

* slave latch, transparent while clockn is high, sized as the master
XRslavep vdd slavep vss sky130_fd_pr__res_high_po w=2.85 l=8.4
XRslaven vdd slaven vss sky130_fd_pr__res_high_po w=2.85 l=8.4
XMslavetrackp slaven masterp slavetrack vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
XMslavetrackn slavep mastern slavetrack vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
XMslaveholdp slaven slavep slavehold vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
XMslaveholdn slavep slaven slavehold vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
XMslaveclocktrack slavetrack clockn slavetail vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=4 ad=6.96 as=6.96 pd=50.32 ps=50.32
XMslaveclockhold slavehold clockp slavetail vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=4 ad=6.96 as=6.96 pd=50.32 ps=50.32
XMslavetail slavetail latchgate vss vss sky130_fd_pr__nfet_01v8 w=112 l=0.5 nf=14 ad=32.48 as=32.48 pd=232.12 ps=232.12

* rate selection
* At rate 0 ipre is off, so the latches and the output stage draw nothing, and the pass switches carry
* the buffer's clock to the divider's clock input. At rate 1 the pass switches are off and the output
* stage drives the slave's outputs into the divider.

* pass coupling, 1.5 pF against about 140 fF at the divider's clock input, 0.92 of the clock passes
XCpassp clkp passp sky130_fd_pr__cap_mim_m3_1 w=27 l=27
XCpassn clkn passn sky130_fd_pr__cap_mim_m3_1 w=27 l=27
* pass bias to vss, 20 kohm, 30 ns with the coupling MIM, so the switches see their whole gate drive
XRpassp passp vss vss sky130_fd_pr__res_high_po w=0.35 l=19.1
XRpassn passn vss vss sky130_fd_pr__res_high_po w=0.35 l=19.1
* pass switches, on at rate 0, about 200 ohm, a pole near 5.5 GHz with the divider's input
XMpassp divp ratebar passp vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
XMpassn divn ratebar passn vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16

* output stage, 13 x ipre into 800 ohm at rate 1, because the divider's clock input, the drains and
* wiring hold about 130 fF on each output, pair at gm/ID 8 switched by the slave
* load switches, on at rate 1, behind the loads so their drains barely load the clock at rate 0
XMloadonp loadp ratebar vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
XMloadonn loadn ratebar vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
XRoutp loadp divp vss sky130_fd_pr__res_high_po w=2.85 l=5.77
XRoutn loadn divn vss sky130_fd_pr__res_high_po w=2.85 l=5.77
* cascodes, on at rate 1, which at rate 0 keep the pair's channels, held on by the slave's idle
* outputs, off the divider's clock input
XMoutcascp divn rate outdrainn vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=3.48 as=3.48 pd=25.16 ps=25.16
XMoutcascn divp rate outdrainp vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=3.48 as=3.48 pd=25.16 ps=25.16
XMoutp outdrainn slavep outtail vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32
XMoutn outdrainp slaven outtail vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32
XMouttail outtail latchgate vss vss sky130_fd_pr__nfet_01v8 w=208 l=0.5 nf=26 ad=60.32 as=60.32 pd=431.08 ps=431.08

* wire estimates
cw_clockp clockp vss 5f
cw_clockn clockn vss 5f
cw_masterp masterp vss 5f
cw_mastern mastern vss 5f
cw_slavep slavep vss 5f
cw_slaven slaven vss 5f
cw_divp divp vss 10f
cw_divn divn vss 10f
cw_latchgate latchgate vss 10f
cw_passp passp vss 5f
cw_passn passn vss 5f
cw_ndiode ndiode vss 10f
cw_rate rate vss 5f
cw_ratebar ratebar vss 5f

.ends prescaler
