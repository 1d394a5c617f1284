* Bias block

.subckt bias vdd vss iref rate vbp vbp_10g vgate vvar vvarlow vplate vmid ibuf idiv ipre boost boost_10g

* reference diode
* two 5 um fingers, one twenty-first of the tail
XMD iref iref vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16

* rate inverter
XMRATEP raten rate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRATEN raten rate vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* copy of iref for the tail lines
* two fingers, 100 uA into an NMOS diode, so no tail line ever reaches the reference diode
XMCOPY copyhead iref vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
* low-Vt cascode on the mirror's gate, body on its source, holds the copy's drain 0.74 V under vdd
XMCOPYCASCODE copy iref copyhead copyhead sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32
* the diode's cascode, gate on copyhead, so the diode's drain follows the supply as the sink's does
* 20 um at L 0.15 puts that drain 30 mV under the sink's at slow and keeps it out of the knee when hot
XMDIODECASCODE copy copyhead copydrain vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32
* 2.5% narrower than the sink, for the copy's loss at its lower drain voltage
XMCOPYDIODE copydrain copy vss vss sky130_fd_pr__nfet_01v8 w=19.5 l=1 nf=4 ad=5.655 as=5.655 pd=41.32 ps=41.32
XMCOPYSINK sink copy vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32
* 0.3 pF from vdd charges the copy diode during the supply ramp, so the sink pulls the tail line
* down as early as iref did when it held the line itself
XCKICK vdd copy sky130_fd_pr__cap_mim_m3_1 w=12 l=12

* steering to the running core's line
XMSTEER vbp raten sink vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMSTEER10G vbp_10g rate sink vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* tail line diodes
* two 5 um fingers each, so each tail finger of the same size carries 50 uA
XMLINE vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
XMLINE10G vbp_10g vbp_10g vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16

* idle line holds
XMHOLD vbp raten vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMHOLD10G vbp_10g rate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* current legs
* one finger, 50 uA
XMB ibuf iref vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* two fingers, 100 uA
XMV idiv iref vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
* two fingers, 100 uA
XMPRE preleg iref vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
* on at rate 1 alone, since the prescaler is off at rate 0
* Low Vt and 10 um, so it drops under 0.1 V at slow. A 2 um pfet_01v8 took 0.45 V there, which
* starved the leg and let the prescaler run on after its input stopped.
XMPREON ipre raten preleg vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16

* gate bias
* one finger, 50 uA
XMG vgate iref vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* 5.9 kohm for 0.30 V
XRG vgate vss vss sky130_fd_pr__res_high_po w=1 l=17.1
* 1.8 pF, with the gates behind 12 kohm the leg alone settles near 100 ns
XCG vgate vss sky130_fd_pr__cap_mim_m3_1 w=29.85 l=29.85

* varactor bias
* one finger, 50 uA
XMA vvar iref vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* 17.6 kohm in two, 0.85 V for the varactors' high section and 0.16 V at the tap for the low section
XRAT vvar vvarlow vss sky130_fd_pr__res_high_po w=1 l=42.7
XRAB vvarlow vss vss sky130_fd_pr__res_high_po w=1 l=9
* 5 pF, pole at 1.4 MHz ahead of the varactor bias resistors
XCA vvar vss sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85

* mid-rail bias, a resistor over an NMOS diode, so the buffer's input common mode follows its pair's Vgs
* one finger, 50 uA
XMM vmid iref vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* 3.0 kohm, the buffer tail's headroom, 0.98 V on vmid at tt
XRM vmid middiode vss sky130_fd_pr__res_high_po w=1 l=8.1
* at the buffer pair's current density
XMMD middiode middiode vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 3 pF, settles in 15 ns
XCM vmid vss sky130_fd_pr__cap_mim_m3_1 w=38.6 l=38.6

* power-up pulse
* The timer charges from iref once the supply is up, and the pulse falls when the timer crosses
* its inverter's threshold, about 13 ns later. boostlate falls a few ns after the pulse, because its
* inverter's pull-down is weak, so the replicas still drive while the switches open.
* one 1 um finger, about 10 uA
XMTIMER timer iref vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 175 fF, the pulse falls near 23 ns after a 10 ns ramp at tt, 20 ns at fast and 26.5 ns at slow
XCTIMER timer vss sky130_fd_pr__cap_mim_m3_1 w=9.2 l=9.2
* low Vt pull-ups, so the pulse follows the supply from about 0.6 V
XMPULSEP pulse timer vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPULSEN pulse timer vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMLATEP boostlate timer vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* weak pull-down, threshold near 1.2 V
XMLATEN boostlate timer vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMBOOSTNP pulsen pulse vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBOOSTNN pulsen pulse vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* weak pull-up, so boostlaten rises only once the passes on boostlate are off
XMLATENP boostlaten boostlate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMLATENN boostlaten boostlate vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* the pulse to the running band's cells alone, so that the replicas charge half the varactor nodes
XMGATEP1 boostn pulse vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMGATEP2 boostn raten vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMGATEN1 boostn pulse gatemid vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMGATEN2 gatemid raten vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBOOSTP boost boostn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMBOOSTN boost boostn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMGATE10GP1 boostn_10g pulse vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMGATE10GP2 boostn_10g rate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMGATE10GN1 boostn_10g pulse gatemid_10g vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMGATE10GN2 gatemid_10g rate vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBOOST10GP boost_10g boostn_10g vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMBOOST10GN boost_10g boostn_10g vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* boost reference, a copy of iref at 1.95 mA into its own diode while boostlate is high
* half a finger's 50 uA, held
XMCOPYB copyboost iref vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMCOPYBD copyboost copyboost vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
* 350 uA more during the pulse for the diode's speed, at the same density
XMCOPYBB copyextra iref vdd vdd sky130_fd_pr__pfet_01v8 w=35 l=0.5 nf=7 ad=10.15 as=10.15 pd=74.06 ps=74.06
XMCOPYBBEN copyextra boostlate copyboost vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=8 ad=11.6 as=11.6 pd=84.64 ps=84.64
XMCOPYBDB copydiode copyboost vss vss sky130_fd_pr__nfet_01v8 w=70 l=1 nf=14 ad=20.3 as=20.3 pd=148.12 ps=148.12
XMCOPYBDBEN copyboost boostlate copydiode vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=8 ad=11.6 as=11.6 pd=84.64 ps=84.64
* 1.0 pF from vdd raises the diode with the supply, as XCKICK does for the tail lines
XCKICKB vdd copyboost sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
* sink gate passed while boostlate is high
XMSINKBG copyboostgate boostlate copyboost vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32
XMSINKBOFF copyboostgate boostlaten vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 39 diode units, 1.95 mA
XMSINKB replica copyboostgate vss vss sky130_fd_pr__nfet_01v8 w=390 l=1 nf=78 ad=113.1 as=113.1 pd=825.24 ps=825.24
* 37 fingers, two short of 39, so the replicas land on their legs at tt against the copy chain's loss
XMDRB replica replica vdd vdd sky130_fd_pr__pfet_01v8 w=185 l=0.5 nf=37 ad=53.65 as=53.65 pd=391.46 ps=391.46
XMREPHOLD replica boostlate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* varactor level replica, 150 times the vvar leg into a 150th of its string
XMAR vvarreplica replica vdd vdd sky130_fd_pr__pfet_01v8 w=750 l=0.5 nf=150 ad=217.5 as=217.5 pd=1587 ps=1587
XRATR vvarreplica vvarlowreplica vss sky130_fd_pr__res_high_po w=1 l=42.7 m=150
XRABR vvarlowreplica vss vss sky130_fd_pr__res_high_po w=1 l=9 m=150
* low Vt, so it still conducts at 0.85 V at slow
XMAOUT vvarreplica pulse vvar vss sky130_fd_pr__nfet_01v8_lvt w=150 l=0.15 nf=30 ad=43.5 as=43.5 pd=317.4 ps=317.4
XMALOUT vvarlowreplica pulse vvarlow vss sky130_fd_pr__nfet_01v8 w=150 l=0.15 nf=30 ad=43.5 as=43.5 pd=317.4 ps=317.4

* gate bias replica, 40 times the vgate leg
XMGR vgatereplica replica vdd vdd sky130_fd_pr__pfet_01v8 w=200 l=0.5 nf=40 ad=58 as=58 pd=423.2 ps=423.2
XRGR vgatereplica vss vss sky130_fd_pr__res_high_po w=1 l=17.1 m=40
XMGOUT vgatereplica pulse vgate vss sky130_fd_pr__nfet_01v8 w=75 l=0.15 nf=15 ad=21.75 as=21.75 pd=158.7 ps=158.7

* off plate level replica, the banks' band selector and its 20 kohm halves at 25 times
XMPR platedrive pulsen vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=0.15 nf=25 ad=14.5 as=14.5 pd=114.5 ps=114.5
XRPH platedrive vplate vss sky130_fd_pr__res_high_po w=0.35 l=19.1 m=25
XRPL vplate vss vss sky130_fd_pr__res_high_po w=0.35 l=19.1 m=25

* wire estimates
cw_iref iref vss 10f
cw_rate rate vss 5f
cw_copy copy vss 5f
cw_copyhead copyhead vss 5f
cw_sink sink vss 5f
cw_vbp vbp vss 10f
cw_vbp_10g vbp_10g vss 10f
cw_vgate vgate vss 10f
cw_vvar vvar vss 10f
cw_vvarlow vvarlow vss 10f
cw_vplate vplate vss 10f
cw_boost pulse vss 20f
cw_vmid vmid vss 10f
cw_ibuf ibuf vss 10f
cw_idiv idiv vss 10f
cw_ipre ipre vss 10f

.ends bias
