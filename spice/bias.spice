* Bias block

.subckt bias vdd vss iref vbp vgate vvar vmid ibuf idiv

* reference diode
* two 5 um fingers, one twenty-first of the tail
XMD iref iref vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
* 360 ohm, small against the diode's 1/gm so vbp follows quickly
XRBP iref vbp vss sky130_fd_pr__res_high_po w=2 l=1

* current legs
* one finger, 50 uA
XMB ibuf iref vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* two fingers, 100 uA
XMV idiv iref vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16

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
cw_vbp vbp vss 10f
cw_vgate vgate vss 10f
cw_vvar vvar vss 10f
cw_vmid vmid vss 10f
cw_ibuf ibuf vss 10f
cw_idiv idiv vss 10f

.ends bias
