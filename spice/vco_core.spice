* VCO core with tail filter

.subckt vco_core vdd vss vbp vgate outp outn tail cs boost

* tail current source
* 21 bias-diode fingers for 2.1 mA, so the tank swing holds its window without a loading resistor
XMT tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=210 l=0.5 nf=42 ad=60.9 as=60.9 pd=444.36 ps=444.36
* 2.5 pF, which with cs keeps the amplitude loop under 5 pF, four units of a quarter of the area
XCT1 vdd tail sky130_fd_pr__cap_mim_m3_1 w=17.6 l=17.6
XCT2 vdd tail sky130_fd_pr__cap_mim_m3_1 w=17.6 l=17.6
XCT3 vdd tail sky130_fd_pr__cap_mim_m3_1 w=17.6 l=17.6
XCT4 vdd tail sky130_fd_pr__cap_mim_m3_1 w=17.6 l=17.6

* tail filter capacitance at cs
* 1 pF, over half of cs so the tail coil resonance holds within 6% of 5 GHz, four units
XCS1 cs vss sky130_fd_pr__cap_mim_m3_1 w=11.1 l=11.1
XCS2 cs vss sky130_fd_pr__cap_mim_m3_1 w=11.1 l=11.1
XCS3 cs vss sky130_fd_pr__cap_mim_m3_1 w=11.1 l=11.1
XCS4 cs vss sky130_fd_pr__cap_mim_m3_1 w=11.1 l=11.1

* cross-coupled pair, body on cs
* Vsg 0.97 V at 1.05 mA at slow leaves the tail 0.11 V above Vdsat
XM1 outp gatep cs cs sky130_fd_pr__pfet_01v8 w=560 l=0.15 nf=112 ad=162.4 as=162.4 pd=1184.96 ps=1184.96
XM2 outn gaten cs cs sky130_fd_pr__pfet_01v8 w=560 l=0.15 nf=112 ad=162.4 as=162.4 pd=1184.96 ps=1184.96

* feedback divider
* 3.26 pF for n = 0.85 with C2 and the pair's Cgg at 1.05 mA a side, four units a side
XC1P1 gatep outn sky130_fd_pr__cap_mim_m3_1 w=20.125 l=20.125
XC1P2 gatep outn sky130_fd_pr__cap_mim_m3_1 w=20.125 l=20.125
XC1P3 gatep outn sky130_fd_pr__cap_mim_m3_1 w=20.125 l=20.125
XC1P4 gatep outn sky130_fd_pr__cap_mim_m3_1 w=20.125 l=20.125
XC1N1 gaten outp sky130_fd_pr__cap_mim_m3_1 w=20.125 l=20.125
XC1N2 gaten outp sky130_fd_pr__cap_mim_m3_1 w=20.125 l=20.125
XC1N3 gaten outp sky130_fd_pr__cap_mim_m3_1 w=20.125 l=20.125
XC1N4 gaten outp sky130_fd_pr__cap_mim_m3_1 w=20.125 l=20.125
* 0.10 pF fixes n against the pair's swinging Cgg, and with C1 sized down for the same n it sheds
* the 40 fF a side that the boost switches put on the varactor nodes
XC2P gatep vss sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
XC2N gaten vss sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9

* gate bias
* 12 kohm, above 10 kohm at every corner, gates settle in 50 ns
XRGP gatep vgate vss sky130_fd_pr__res_high_po w=0.35 l=11.1
XRGN gaten vgate vss sky130_fd_pr__res_high_po w=0.35 l=11.1
* power-up switches on boost, about 0.3 kohm, so the gates reach vgate within a few ns across 4.7 pF,
* and their load holds the tank still until boost falls
XSWGP gatep boost vgate vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
XSWGN gaten boost vgate vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16

.ends vco_core
