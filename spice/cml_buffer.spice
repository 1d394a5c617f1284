* CML clock mux buffer

.subckt cml_buffer vdd vss inp inn inp_10g inn_10g rate outp outn ibuf vmid

* rate inverter
XMbufratep raten rate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMbufraten raten rate vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* steering gate drivers
* A long pull-down makes each switch quick to turn on and slow to turn off (about 20 ns), so
* the tail always has a path and no charge is pulled from ibuf while the pairs hand over.
XMbufgatep steergate rate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMbufgaten steergate rate vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCbufgate steergate vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XMbufgate10gp steergate10g raten vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMbufgate10gn steergate10g raten vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCbufgate10g steergate10g vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8

* input coupling from the 2.5 GHz tank, 206 fF, 0.85 of the tank swing reaches the gates
XCbufp inp gatep sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCbufn inn gaten sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* gate bias to vmid, 10.9 kohm, 2.6 ns with the coupling MIM, 61 MHz corner
XRbufbiasp gatep vmid vss sky130_fd_pr__res_high_po w=0.35 l=10
XRbufbiasn gaten vmid vss sky130_fd_pr__res_high_po w=0.35 l=10

* 2.5 GHz input pair, gm/ID 10 at 0.95 mA a side (tt) and near 8.5 at 1.25 mA, switched fully by the
* smallest tank swing
XMbufp outn gatep tail vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=5 ad=11.6 as=11.6 pd=82.9 ps=82.9
XMbufn outp gaten tail vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=5 ad=11.6 as=11.6 pd=82.9 ps=82.9

* input coupling from the 5 GHz tank, 0.85 of the tank swing reaches the gates
XCbuf10gp inp_10g gate10gp sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XCbuf10gn inn_10g gate10gn sky130_fd_pr__cap_mim_m3_1 w=11 l=11

* gate bias to vmid
XRbuf10gbiasp gate10gp vmid vss sky130_fd_pr__res_high_po w=0.35 l=10
XRbuf10gbiasn gate10gn vmid vss sky130_fd_pr__res_high_po w=0.35 l=10

* 5 GHz input pair, 1.5 mA a side, narrow because its drains load the 2.5 GHz clock
XMbuf10gp outn gate10gp tail10g vss sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=6 ad=13.92 as=13.92 pd=99.48 ps=99.48
XMbuf10gn outp gate10gn tail10g vss sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=6 ad=13.92 as=13.92 pd=99.48 ps=99.48

* loads, 444 ohm at tt, 1.1 V of switched swing at DC from 2.5 mA
XRbufloadp vdd outp vss sky130_fd_pr__res_high_po w=2.85 l=2.64
XRbufloadn vdd outn vss sky130_fd_pr__res_high_po w=2.85 l=2.64

* tail mirror, 50 x ibuf = 2.5 mA, diode at gm/ID 12
* At rate 0 the buffer drives the divider's clock input through the prescaler's pass path. At 44 units
* 5 of 30 mismatch samples at slow lost div8 below 0.356 V of clock, and 50 units add about 35 mV.
XMbufdiode ibuf ibuf vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMbuftail steer ibuf vss vss sky130_fd_pr__nfet_01v8 w=400 l=0.5 nf=50 ad=116 as=116 pd=829 ps=829
* 1 pF holds ibuf within 1% while the pairs hand over on a rate change
XCbufibuf ibuf vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* tail steering to the running pair
* The tail device stays on in both modes, since turning a mirror device on or off takes its
* channel charge from ibuf.
XMbufsteer tail steergate steer vss sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=10 ad=29 as=29 pd=205.8 ps=205.8
XMbufsteer10g tail10g steergate10g steer vss sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=10 ad=29 as=29 pd=205.8 ps=205.8

* extra tail for the 5 GHz pair, 10 x ibuf = 0.5 mA, switched at its drain, 3.0 mA in all at rate 1
* Its gate takes ibuf through 20 kohm, so the channel charge that the switch moves stays off ibuf.
XRbufextra ibuf extragate vss sky130_fd_pr__res_high_po w=0.35 l=18
XMbufextra extra extragate vss vss sky130_fd_pr__nfet_01v8 w=80 l=0.5 nf=10 ad=23.2 as=23.2 pd=165.8 ps=165.8
XMbufenable tail10g steergate10g extra vss sky130_fd_pr__nfet_01v8 w=64 l=0.15 nf=8 ad=18.56 as=18.56 pd=132.64 ps=132.64

* wire estimates
cw_outp outp vss 10f
cw_outn outn vss 10f
cw_gatep gatep vss 5f
cw_gaten gaten vss 5f
cw_gate10gp gate10gp vss 5f
cw_gate10gn gate10gn vss 5f
cw_tail tail vss 5f
cw_tail10g tail10g vss 5f
cw_steer steer vss 5f
cw_ibuf ibuf vss 5f
cw_rate rate vss 5f

.ends cml_buffer
