* VCO core with tail filter, 5 GHz

.subckt vco_core_10g vdd vss vbp vgate outp outn tail cs boost

* tail current source
* 100 bias-diode fingers for 5 mA, so that the 300 um pair reaches G of 2 at fast
XMT tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=500 l=0.5 nf=100 ad=145 as=145 pd=1058 ps=1058
* 6 pF, at least 5 pF at every corner, four units of a quarter of the area
XCT1 vdd tail sky130_fd_pr__cap_mim_m3_1 w=27.3 l=27.3
XCT2 vdd tail sky130_fd_pr__cap_mim_m3_1 w=27.3 l=27.3
XCT3 vdd tail sky130_fd_pr__cap_mim_m3_1 w=27.3 l=27.3
XCT4 vdd tail sky130_fd_pr__cap_mim_m3_1 w=27.3 l=27.3

* tail filter capacitance at cs
* 1 pF, with the pair's Cgs it holds the tail coil resonance near 10 GHz, four units
XCS1 cs vss sky130_fd_pr__cap_mim_m3_1 w=11.1 l=11.1
XCS2 cs vss sky130_fd_pr__cap_mim_m3_1 w=11.1 l=11.1
XCS3 cs vss sky130_fd_pr__cap_mim_m3_1 w=11.1 l=11.1
XCS4 cs vss sky130_fd_pr__cap_mim_m3_1 w=11.1 l=11.1

* cross-coupled pair, body on cs
* 300 um at 2.5 mA a side, sized where its gm is least (fast and the slow-hot crossing)
XM1 outp gatep cs cs sky130_fd_pr__pfet_01v8 w=300 l=0.15 nf=60 ad=87 as=87 pd=634.8 ps=634.8
XM2 outn gaten cs cs sky130_fd_pr__pfet_01v8 w=300 l=0.15 nf=60 ad=87 as=87 pd=634.8 ps=634.8

* feedback divider
* 1.04 pF for n = 0.76 with C2 and the pair's Cgg at 2.5 mA a side, four units a side
XC1P1 gatep outn sky130_fd_pr__cap_mim_m3_1 w=11.325 l=11.325
XC1P2 gatep outn sky130_fd_pr__cap_mim_m3_1 w=11.325 l=11.325
XC1P3 gatep outn sky130_fd_pr__cap_mim_m3_1 w=11.325 l=11.325
XC1P4 gatep outn sky130_fd_pr__cap_mim_m3_1 w=11.325 l=11.325
XC1N1 gaten outp sky130_fd_pr__cap_mim_m3_1 w=11.325 l=11.325
XC1N2 gaten outp sky130_fd_pr__cap_mim_m3_1 w=11.325 l=11.325
XC1N3 gaten outp sky130_fd_pr__cap_mim_m3_1 w=11.325 l=11.325
XC1N4 gaten outp sky130_fd_pr__cap_mim_m3_1 w=11.325 l=11.325
* 0.05 pF fixes n against the pair's swinging Cgg
XC2P gatep vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XC2N gaten vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85

* gate bias
* 12 kohm, above 10 kohm at every corner, gates settle in 16 ns
XRGP gatep vgate vss sky130_fd_pr__res_high_po w=0.35 l=11.1
XRGN gaten vgate vss sky130_fd_pr__res_high_po w=0.35 l=11.1
* power-up switches on boost, about 0.3 kohm against 1.6 pF of gate, and their load holds the tank
* still until boost falls
XSWGP gatep boost vgate vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
XSWGN gaten boost vgate vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16

* wire estimates
cw_outp outp vss 15f
cw_outn outn vss 15f
cw_gatep gatep vss 5f
cw_gaten gaten vss 5f
cw_cs cs vss 10f
cw_tail tail vss 10f
cw_vbp vbp vss 10f

.ends vco_core_10g
