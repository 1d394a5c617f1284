* Bias block

.subckt bias vdd vss iref rate vbp vbp_10g vgate vvar vmid ibuf idiv ipre

* reference diode
* two 5 um fingers, one twenty-first of the tail
XMD iref iref vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16

* rate inverter
XMRATEP raten rate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRATEN raten rate vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* copy of iref for the tail lines
* two fingers, 100 uA into an NMOS diode, so no tail line ever reaches the reference diode
XMCOPY copy iref vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
* 5.0 kohm lowers the diode's drain towards the sink's, which sits at the tail line
XRSHIFT copy copydrain vss sky130_fd_pr__res_high_po w=1 l=14.2
XMCOPYDIODE copydrain copy vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32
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
XMPRE ipre iref vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16

* gate bias
* one finger, 50 uA
XMG vgate iref vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* 5.9 kohm for 0.30 V
XRG vgate vss vss sky130_fd_pr__res_high_po w=1 l=17.1
* 1.8 pF, settles in 11 ns
XCG vgate vss sky130_fd_pr__cap_mim_m3_1 w=29.85 l=29.85

* varactor bias
* one finger, 50 uA
XMA vvar iref vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* 22.5 kohm, 0.85 V for the varactors' high section beside the bank's 80 kohm divider
XRA vvar vss vss sky130_fd_pr__res_high_po w=1 l=68.1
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

* wire estimates
cw_iref iref vss 10f
cw_rate rate vss 5f
cw_copy copy vss 5f
cw_sink sink vss 5f
cw_vbp vbp vss 10f
cw_vbp_10g vbp_10g vss 10f
cw_vgate vgate vss 10f
cw_vvar vvar vss 10f
cw_vmid vmid vss 10f
cw_ibuf ibuf vss 10f
cw_idiv idiv vss 10f
cw_ipre ipre vss 10f

.ends bias
