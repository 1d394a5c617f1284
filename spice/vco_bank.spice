* Varactor and band bank

.subckt vco_bank vdd vss outp outn vtune band1 band0 vvar

* varactors
* 0.28 to 1.06 pF, so each band spans 9.8% or more over Vtune 0.2 to 1.6 V
XVP varp vtune varp vss sky130_fd_pr__nfet_01v8 w=175 l=0.5 nf=35 ad=50.75 as=50.75 pd=370.3 ps=370.3
XVN varn vtune varn vss sky130_fd_pr__nfet_01v8 w=175 l=0.5 nf=35 ad=50.75 as=50.75 pd=370.3 ps=370.3
* 4.8 pF, four times the largest varactor value at every corner, four units a side
XCVP1 varp outp sky130_fd_pr__cap_mim_m3_1 w=24.425 l=24.425
XCVP2 varp outp sky130_fd_pr__cap_mim_m3_1 w=24.425 l=24.425
XCVP3 varp outp sky130_fd_pr__cap_mim_m3_1 w=24.425 l=24.425
XCVP4 varp outp sky130_fd_pr__cap_mim_m3_1 w=24.425 l=24.425
XCVN1 varn outn sky130_fd_pr__cap_mim_m3_1 w=24.425 l=24.425
XCVN2 varn outn sky130_fd_pr__cap_mim_m3_1 w=24.425 l=24.425
XCVN3 varn outn sky130_fd_pr__cap_mim_m3_1 w=24.425 l=24.425
XCVN4 varn outn sky130_fd_pr__cap_mim_m3_1 w=24.425 l=24.425
* 1 Mohm keeps its noise near -122 dBc/Hz at 1 MHz, folded in 24 series segments
XRVP1 varp biasp1 vss sky130_fd_pr__res_high_po w=0.35 l=40.9
XRVP2 biasp1 biasp2 vss sky130_fd_pr__res_high_po w=0.35 l=40.9
XRVP3 biasp2 biasp3 vss sky130_fd_pr__res_high_po w=0.35 l=40.9
XRVP4 biasp3 biasp4 vss sky130_fd_pr__res_high_po w=0.35 l=40.9
XRVP5 biasp4 biasp5 vss sky130_fd_pr__res_high_po w=0.35 l=40.9
XRVP6 biasp5 biasp6 vss sky130_fd_pr__res_high_po w=0.35 l=40.9
XRVP7 biasp6 biasp7 vss sky130_fd_pr__res_high_po w=0.35 l=40.9
XRVP8 biasp7 biasp8 vss sky130_fd_pr__res_high_po w=0.35 l=40.9
XRVP9 biasp8 biasp9 vss sky130_fd_pr__res_high_po w=0.35 l=40.9
XRVP10 biasp9 biasp10 vss sky130_fd_pr__res_high_po w=0.35 l=40.9
XRVP11 biasp10 biasp11 vss sky130_fd_pr__res_high_po w=0.35 l=40.9
XRVP12 biasp11 biasp12 vss sky130_fd_pr__res_high_po w=0.35 l=40.9
XRVP13 biasp12 biasp13 vss sky130_fd_pr__res_high_po w=0.35 l=40.9
XRVP14 biasp13 biasp14 vss sky130_fd_pr__res_high_po w=0.35 l=40.9
XRVP15 biasp14 biasp15 vss sky130_fd_pr__res_high_po w=0.35 l=40.9
XRVP16 biasp15 biasp16 vss sky130_fd_pr__res_high_po w=0.35 l=40.9
XRVP17 biasp16 biasp17 vss sky130_fd_pr__res_high_po w=0.35 l=40.9
XRVP18 biasp17 biasp18 vss sky130_fd_pr__res_high_po w=0.35 l=40.9
XRVP19 biasp18 biasp19 vss sky130_fd_pr__res_high_po w=0.35 l=40.9
XRVP20 biasp19 biasp20 vss sky130_fd_pr__res_high_po w=0.35 l=40.9
XRVP21 biasp20 biasp21 vss sky130_fd_pr__res_high_po w=0.35 l=40.9
XRVP22 biasp21 biasp22 vss sky130_fd_pr__res_high_po w=0.35 l=40.9
XRVP23 biasp22 biasp23 vss sky130_fd_pr__res_high_po w=0.35 l=40.9
XRVP24 biasp23 vvar vss sky130_fd_pr__res_high_po w=0.35 l=40.9
XRVN1 varn biasn1 vss sky130_fd_pr__res_high_po w=0.35 l=40.9
XRVN2 biasn1 biasn2 vss sky130_fd_pr__res_high_po w=0.35 l=40.9
XRVN3 biasn2 biasn3 vss sky130_fd_pr__res_high_po w=0.35 l=40.9
XRVN4 biasn3 biasn4 vss sky130_fd_pr__res_high_po w=0.35 l=40.9
XRVN5 biasn4 biasn5 vss sky130_fd_pr__res_high_po w=0.35 l=40.9
XRVN6 biasn5 biasn6 vss sky130_fd_pr__res_high_po w=0.35 l=40.9
XRVN7 biasn6 biasn7 vss sky130_fd_pr__res_high_po w=0.35 l=40.9
XRVN8 biasn7 biasn8 vss sky130_fd_pr__res_high_po w=0.35 l=40.9
XRVN9 biasn8 biasn9 vss sky130_fd_pr__res_high_po w=0.35 l=40.9
XRVN10 biasn9 biasn10 vss sky130_fd_pr__res_high_po w=0.35 l=40.9
XRVN11 biasn10 biasn11 vss sky130_fd_pr__res_high_po w=0.35 l=40.9
XRVN12 biasn11 biasn12 vss sky130_fd_pr__res_high_po w=0.35 l=40.9
XRVN13 biasn12 biasn13 vss sky130_fd_pr__res_high_po w=0.35 l=40.9
XRVN14 biasn13 biasn14 vss sky130_fd_pr__res_high_po w=0.35 l=40.9
XRVN15 biasn14 biasn15 vss sky130_fd_pr__res_high_po w=0.35 l=40.9
XRVN16 biasn15 biasn16 vss sky130_fd_pr__res_high_po w=0.35 l=40.9
XRVN17 biasn16 biasn17 vss sky130_fd_pr__res_high_po w=0.35 l=40.9
XRVN18 biasn17 biasn18 vss sky130_fd_pr__res_high_po w=0.35 l=40.9
XRVN19 biasn18 biasn19 vss sky130_fd_pr__res_high_po w=0.35 l=40.9
XRVN20 biasn19 biasn20 vss sky130_fd_pr__res_high_po w=0.35 l=40.9
XRVN21 biasn20 biasn21 vss sky130_fd_pr__res_high_po w=0.35 l=40.9
XRVN22 biasn21 biasn22 vss sky130_fd_pr__res_high_po w=0.35 l=40.9
XRVN23 biasn22 biasn23 vss sky130_fd_pr__res_high_po w=0.35 l=40.9
XRVN24 biasn23 vvar vss sky130_fd_pr__res_high_po w=0.35 l=40.9

* band 0
* 0.26 pF for a 4.5% step
XCB0P plate0p outp sky130_fd_pr__cap_mim_m3_1 w=11.3 l=11.3
XCB0N plate0n outn sky130_fd_pr__cap_mim_m3_1 w=11.3 l=11.3
* Ron under 8 ohm, Q above 60 at every corner
XSW0 plate0p band0 plate0n vss sky130_fd_pr__nfet_01v8 w=110 l=0.15 nf=22 ad=31.9 as=31.9 pd=232.76 ps=232.76
* 20 kohm, light against the off switch, plates within 5% in 41 ns
XRB0P plate0p select0 vss sky130_fd_pr__res_high_po w=0.35 l=19.1
XRB0N plate0n select0 vss sky130_fd_pr__res_high_po w=0.35 l=19.1
* 20 kohm halves, off plates near half the supply keep the oxide under 1.5 V and the junctions reversed
XRH0 drive0 select0 vss sky130_fd_pr__res_high_po w=0.35 l=19.1
XRL0 select0 vss vss sky130_fd_pr__res_high_po w=0.35 l=19.1
* selector on vdd, full overdrive, small because it drives the divider only
XSP0 drive0 band0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSN0 drive0 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* band 1
* 0.52 pF for a 9% step
XCB1P plate1p outp sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XCB1N plate1n outn sky130_fd_pr__cap_mim_m3_1 w=16 l=16
* Ron under 4 ohm, Q above 60 at every corner
XSW1 plate1p band1 plate1n vss sky130_fd_pr__nfet_01v8 w=215 l=0.15 nf=43 ad=62.35 as=62.35 pd=454.94 ps=454.94
* 20 kohm, light against the off switch, plates within 5% in 81 ns
XRB1P plate1p select1 vss sky130_fd_pr__res_high_po w=0.35 l=19.1
XRB1N plate1n select1 vss sky130_fd_pr__res_high_po w=0.35 l=19.1
* 20 kohm halves, off plates near half the supply keep the oxide under 1.5 V and the junctions reversed
XRH1 drive1 select1 vss sky130_fd_pr__res_high_po w=0.35 l=19.1
XRL1 select1 vss vss sky130_fd_pr__res_high_po w=0.35 l=19.1
* selector on vdd, full overdrive, small because it drives the divider only
XSP1 drive1 band1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSN1 drive1 band1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* centring
* sets code 1 to 2.50 GHz at tt and Vtune 0.9 V on the extracted core and bank
XCCP outp vss sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3
XCCN outn vss sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3

.ends vco_bank
