* CML clock buffer

.subckt cml_buffer vdd vss inp inn outp outn ibuf vmid

* input coupling from the tank, 206 fF, 0.85 of the tank swing reaches the gates
XCbufp inp gatep sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCbufn inn gaten sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* gate bias to vmid, 10.9 kohm, 2.6 ns with the coupling MIM, 61 MHz corner
XRbufbiasp gatep vmid vss sky130_fd_pr__res_high_po w=0.35 l=10
XRbufbiasn gaten vmid vss sky130_fd_pr__res_high_po w=0.35 l=10

* input pair, gm/ID 10 at 0.9 mA a side (tt), switched fully by the smallest tank swing
XMbufp outn gatep tail vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=5 ad=11.6 as=11.6 pd=82.9 ps=82.9
XMbufn outp gaten tail vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=5 ad=11.6 as=11.6 pd=82.9 ps=82.9

* loads, 444 ohm at tt, 0.8 V of switched swing at DC
XRbufloadp vdd outp vss sky130_fd_pr__res_high_po w=2.85 l=2.64
XRbufloadn vdd outn vss sky130_fd_pr__res_high_po w=2.85 l=2.64

* tail mirror, 36 x ibuf = 1.8 mA, diode at gm/ID 12
XMbufdiode ibuf ibuf vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMbuftail tail ibuf vss vss sky130_fd_pr__nfet_01v8 w=288 l=0.5 nf=36 ad=83.52 as=83.52 pd=596.88 ps=596.88

* wire estimates
cw_outp outp vss 10f
cw_outn outn vss 10f
cw_gatep gatep vss 5f
cw_gaten gaten vss 5f
cw_tail tail vss 5f
cw_ibuf ibuf vss 5f

.ends cml_buffer
