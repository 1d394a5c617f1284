* Varactor and band bank, 5 GHz

.subckt vco_bank_10g vdd vss outp outn vtune band1 band0 vvar vvarlow vplate boost

* varactors, two sections whose source and drain sit at different levels, so that their C-V steps
* spread over the tuning range
* high section, source and drain at vvar, its step in the upper half of the range
* 47 um a section for a code span near 11%, since the core holds a larger share of the tank
XVP varp vtune varp vss sky130_fd_pr__nfet_01v8 w=47 l=0.5 nf=10 ad=13.63 as=13.63 pd=99.8 ps=99.8
XVN varn vtune varn vss sky130_fd_pr__nfet_01v8 w=47 l=0.5 nf=10 ad=13.63 as=13.63 pd=99.8 ps=99.8
* low section, source and drain at vvarlow, 0.19 vvar, its step in the lower half
XVLP varlowp vtune varlowp vss sky130_fd_pr__nfet_01v8 w=47 l=0.5 nf=10 ad=13.63 as=13.63 pd=99.8 ps=99.8
XVLN varlown vtune varlown vss sky130_fd_pr__nfet_01v8 w=47 l=0.5 nf=10 ad=13.63 as=13.63 pd=99.8 ps=99.8
* 4.8 pF for each section as in the 2.5 GHz bank, so that each bias node is as quiet, four units a side
XCVP1 varp outp sky130_fd_pr__cap_mim_m3_1 w=24.425 l=24.425
XCVP2 varp outp sky130_fd_pr__cap_mim_m3_1 w=24.425 l=24.425
XCVP3 varp outp sky130_fd_pr__cap_mim_m3_1 w=24.425 l=24.425
XCVP4 varp outp sky130_fd_pr__cap_mim_m3_1 w=24.425 l=24.425
XCVN1 varn outn sky130_fd_pr__cap_mim_m3_1 w=24.425 l=24.425
XCVN2 varn outn sky130_fd_pr__cap_mim_m3_1 w=24.425 l=24.425
XCVN3 varn outn sky130_fd_pr__cap_mim_m3_1 w=24.425 l=24.425
XCVN4 varn outn sky130_fd_pr__cap_mim_m3_1 w=24.425 l=24.425
XCVLP1 varlowp outp sky130_fd_pr__cap_mim_m3_1 w=24.425 l=24.425
XCVLP2 varlowp outp sky130_fd_pr__cap_mim_m3_1 w=24.425 l=24.425
XCVLP3 varlowp outp sky130_fd_pr__cap_mim_m3_1 w=24.425 l=24.425
XCVLP4 varlowp outp sky130_fd_pr__cap_mim_m3_1 w=24.425 l=24.425
XCVLN1 varlown outn sky130_fd_pr__cap_mim_m3_1 w=24.425 l=24.425
XCVLN2 varlown outn sky130_fd_pr__cap_mim_m3_1 w=24.425 l=24.425
XCVLN3 varlown outn sky130_fd_pr__cap_mim_m3_1 w=24.425 l=24.425
XCVLN4 varlown outn sky130_fd_pr__cap_mim_m3_1 w=24.425 l=24.425
* 1 Mohm for each node, quiet at 1 MHz and settled in 5 us, folded in 24 series segments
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
XRVLP1 varlowp biaslowp1 vss sky130_fd_pr__res_high_po w=0.35 l=40.9
XRVLP2 biaslowp1 biaslowp2 vss sky130_fd_pr__res_high_po w=0.35 l=40.9
XRVLP3 biaslowp2 biaslowp3 vss sky130_fd_pr__res_high_po w=0.35 l=40.9
XRVLP4 biaslowp3 biaslowp4 vss sky130_fd_pr__res_high_po w=0.35 l=40.9
XRVLP5 biaslowp4 biaslowp5 vss sky130_fd_pr__res_high_po w=0.35 l=40.9
XRVLP6 biaslowp5 biaslowp6 vss sky130_fd_pr__res_high_po w=0.35 l=40.9
XRVLP7 biaslowp6 biaslowp7 vss sky130_fd_pr__res_high_po w=0.35 l=40.9
XRVLP8 biaslowp7 biaslowp8 vss sky130_fd_pr__res_high_po w=0.35 l=40.9
XRVLP9 biaslowp8 biaslowp9 vss sky130_fd_pr__res_high_po w=0.35 l=40.9
XRVLP10 biaslowp9 biaslowp10 vss sky130_fd_pr__res_high_po w=0.35 l=40.9
XRVLP11 biaslowp10 biaslowp11 vss sky130_fd_pr__res_high_po w=0.35 l=40.9
XRVLP12 biaslowp11 biaslowp12 vss sky130_fd_pr__res_high_po w=0.35 l=40.9
XRVLP13 biaslowp12 biaslowp13 vss sky130_fd_pr__res_high_po w=0.35 l=40.9
XRVLP14 biaslowp13 biaslowp14 vss sky130_fd_pr__res_high_po w=0.35 l=40.9
XRVLP15 biaslowp14 biaslowp15 vss sky130_fd_pr__res_high_po w=0.35 l=40.9
XRVLP16 biaslowp15 biaslowp16 vss sky130_fd_pr__res_high_po w=0.35 l=40.9
XRVLP17 biaslowp16 biaslowp17 vss sky130_fd_pr__res_high_po w=0.35 l=40.9
XRVLP18 biaslowp17 biaslowp18 vss sky130_fd_pr__res_high_po w=0.35 l=40.9
XRVLP19 biaslowp18 biaslowp19 vss sky130_fd_pr__res_high_po w=0.35 l=40.9
XRVLP20 biaslowp19 biaslowp20 vss sky130_fd_pr__res_high_po w=0.35 l=40.9
XRVLP21 biaslowp20 biaslowp21 vss sky130_fd_pr__res_high_po w=0.35 l=40.9
XRVLP22 biaslowp21 biaslowp22 vss sky130_fd_pr__res_high_po w=0.35 l=40.9
XRVLP23 biaslowp22 biaslowp23 vss sky130_fd_pr__res_high_po w=0.35 l=40.9
XRVLP24 biaslowp23 vvarlow vss sky130_fd_pr__res_high_po w=0.35 l=40.9
XRVLN1 varlown biaslown1 vss sky130_fd_pr__res_high_po w=0.35 l=40.9
XRVLN2 biaslown1 biaslown2 vss sky130_fd_pr__res_high_po w=0.35 l=40.9
XRVLN3 biaslown2 biaslown3 vss sky130_fd_pr__res_high_po w=0.35 l=40.9
XRVLN4 biaslown3 biaslown4 vss sky130_fd_pr__res_high_po w=0.35 l=40.9
XRVLN5 biaslown4 biaslown5 vss sky130_fd_pr__res_high_po w=0.35 l=40.9
XRVLN6 biaslown5 biaslown6 vss sky130_fd_pr__res_high_po w=0.35 l=40.9
XRVLN7 biaslown6 biaslown7 vss sky130_fd_pr__res_high_po w=0.35 l=40.9
XRVLN8 biaslown7 biaslown8 vss sky130_fd_pr__res_high_po w=0.35 l=40.9
XRVLN9 biaslown8 biaslown9 vss sky130_fd_pr__res_high_po w=0.35 l=40.9
XRVLN10 biaslown9 biaslown10 vss sky130_fd_pr__res_high_po w=0.35 l=40.9
XRVLN11 biaslown10 biaslown11 vss sky130_fd_pr__res_high_po w=0.35 l=40.9
XRVLN12 biaslown11 biaslown12 vss sky130_fd_pr__res_high_po w=0.35 l=40.9
XRVLN13 biaslown12 biaslown13 vss sky130_fd_pr__res_high_po w=0.35 l=40.9
XRVLN14 biaslown13 biaslown14 vss sky130_fd_pr__res_high_po w=0.35 l=40.9
XRVLN15 biaslown14 biaslown15 vss sky130_fd_pr__res_high_po w=0.35 l=40.9
XRVLN16 biaslown15 biaslown16 vss sky130_fd_pr__res_high_po w=0.35 l=40.9
XRVLN17 biaslown16 biaslown17 vss sky130_fd_pr__res_high_po w=0.35 l=40.9
XRVLN18 biaslown17 biaslown18 vss sky130_fd_pr__res_high_po w=0.35 l=40.9
XRVLN19 biaslown18 biaslown19 vss sky130_fd_pr__res_high_po w=0.35 l=40.9
XRVLN20 biaslown19 biaslown20 vss sky130_fd_pr__res_high_po w=0.35 l=40.9
XRVLN21 biaslown20 biaslown21 vss sky130_fd_pr__res_high_po w=0.35 l=40.9
XRVLN22 biaslown21 biaslown22 vss sky130_fd_pr__res_high_po w=0.35 l=40.9
XRVLN23 biaslown22 biaslown23 vss sky130_fd_pr__res_high_po w=0.35 l=40.9
XRVLN24 biaslown23 vvarlow vss sky130_fd_pr__res_high_po w=0.35 l=40.9
* power-up switches on boost, about 0.2 kohm against 5.3 pF, so that each node skips its 1 Mohm string,
* and with the core's gate switches they hold the tank still until boost falls
* low Vt on the high section, so it still conducts at 0.85 V at slow
XSWVP varp boost vvar vss sky130_fd_pr__nfet_01v8_lvt w=15 l=0.15 nf=3 ad=4.35 as=4.35 pd=31.74 ps=31.74
XSWVN varn boost vvar vss sky130_fd_pr__nfet_01v8_lvt w=15 l=0.15 nf=3 ad=4.35 as=4.35 pd=31.74 ps=31.74
XSWVLP varlowp boost vvarlow vss sky130_fd_pr__nfet_01v8 w=15 l=0.15 nf=3 ad=4.35 as=4.35 pd=31.74 ps=31.74
XSWVLN varlown boost vvarlow vss sky130_fd_pr__nfet_01v8 w=15 l=0.15 nf=3 ad=4.35 as=4.35 pd=31.74 ps=31.74

* band 0
* 0.12 pF for a 3% step, so that adjacent codes overlap by more than the lock window and its margins
XCB0P plate0p outp sky130_fd_pr__cap_mim_m3_1 w=7.6 l=7.6
XCB0N plate0n outn sky130_fd_pr__cap_mim_m3_1 w=7.6 l=7.6
* Ron under 9 ohm, Q above 60 at every corner
XSW0 plate0p band0 plate0n vss sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=20 ad=29 as=29 pd=211.6 ps=211.6
* 20 kohm, light against the off switch, plates within 5% in 23 ns
XRB0P plate0p select0 vss sky130_fd_pr__res_high_po w=0.35 l=19.1
XRB0N plate0n select0 vss sky130_fd_pr__res_high_po w=0.35 l=19.1
* 20 kohm halves, off plates near half the supply keep the oxide under 1.5 V and the junctions reversed
XRH0 drive0 select0 vss sky130_fd_pr__res_high_po w=0.35 l=19.1
XRL0 select0 vss vss sky130_fd_pr__res_high_po w=0.35 l=19.1
* selector on vdd, full overdrive, small because it drives the divider only
XSP0 drive0 band0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSN0 drive0 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* power-up plate switches on boost, low Vt, which skip the 20 kohm plate resistors
XSWB0P plate0p boost select0 vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XSWB0N plate0n boost select0 vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* feeder to the plate level replica, on only while boost is high and band 0 is off, so on plates stay at 0 V
XMFEED0A select0 boost feed0 vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
XMFEED0B feed0 drive0 vplate vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16

* band 1
* 0.24 pF for a 6% step
XCB1P plate1p outp sky130_fd_pr__cap_mim_m3_1 w=10.85 l=10.85
XCB1N plate1n outn sky130_fd_pr__cap_mim_m3_1 w=10.85 l=10.85
* Ron under 5 ohm, Q above 60 at every corner
XSW1 plate1p band1 plate1n vss sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=40 ad=58 as=58 pd=423.2 ps=423.2
* 20 kohm, light against the off switch, plates within 5% in 46 ns
XRB1P plate1p select1 vss sky130_fd_pr__res_high_po w=0.35 l=19.1
XRB1N plate1n select1 vss sky130_fd_pr__res_high_po w=0.35 l=19.1
* 20 kohm halves, off plates near half the supply keep the oxide under 1.5 V and the junctions reversed
XRH1 drive1 select1 vss sky130_fd_pr__res_high_po w=0.35 l=19.1
XRL1 select1 vss vss sky130_fd_pr__res_high_po w=0.35 l=19.1
* selector on vdd, full overdrive, small because it drives the divider only
XSP1 drive1 band1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSN1 drive1 band1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* power-up plate switches on boost, low Vt, which skip the 20 kohm plate resistors
XSWB1P plate1p boost select1 vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XSWB1N plate1n boost select1 vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* feeder to the plate level replica, on only while boost is high and band 1 is off, so on plates stay at 0 V
XMFEED1A select1 boost feed1 vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
XMFEED1B feed1 drive1 vplate vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16

* centring pair, set so that code 1 runs near 5.00 GHz at tt and Vtune 0.9 V on the schematic,
* 0.175 pF, which takes over what the smaller band MIMs gave up
XCCP outp vss sky130_fd_pr__cap_mim_m3_1 w=9.2 l=9.2
XCCN outn vss sky130_fd_pr__cap_mim_m3_1 w=9.2 l=9.2

* wire estimates
cw_outp outp vss 20f
cw_outn outn vss 20f
cw_varp varp vss 10f
cw_varn varn vss 10f
cw_varlowp varlowp vss 10f
cw_varlown varlown vss 10f
cw_vvarlow vvarlow vss 10f
cw_boost boost vss 10f
cw_vtune vtune vss 10f
cw_plate0p plate0p vss 5f
cw_plate0n plate0n vss 5f
cw_plate1p plate1p vss 5f
cw_plate1n plate1n vss 5f
cw_select0 select0 vss 5f
cw_select1 select1 vss 5f

.ends vco_bank_10g
