* Varactor and band bank

.subckt vco_bank vdd vss outp outn vtune band1 band0 vvar vmid

* varactors
* 0.28 to 1.06 pF, so each band spans 9.8% or more over Vtune 0.2 to 1.6 V
XVP varp vtune varp vss sky130_fd_pr__nfet_01v8 w=175 l=0.5 nf=35 ad=50.75 as=50.75 pd=370.3 ps=370.3
XVN varn vtune varn vss sky130_fd_pr__nfet_01v8 w=175 l=0.5 nf=35 ad=50.75 as=50.75 pd=370.3 ps=370.3
* 4.8 pF, four times the largest varactor value at every corner
XCVP varp outp sky130_fd_pr__cap_mim_m3_1 w=48.85 l=48.85
XCVN varn outn sky130_fd_pr__cap_mim_m3_1 w=48.85 l=48.85
* 1 Mohm keeps its noise near -122 dBc/Hz at 1 MHz
XRVP varp vvar vss sky130_fd_pr__res_high_po w=0.35 l=1004.1
XRVN varn vvar vss sky130_fd_pr__res_high_po w=0.35 l=1004.1

* band 0
* 0.26 pF for a 4.5% step
XCB0P plate0p outp sky130_fd_pr__cap_mim_m3_1 w=11.3 l=11.3
XCB0N plate0n outn sky130_fd_pr__cap_mim_m3_1 w=11.3 l=11.3
* Ron under 8 ohm, Q above 60 at every corner
XSW0 plate0p band0 plate0n vss sky130_fd_pr__nfet_01v8 w=110 l=0.15 nf=22 ad=31.9 as=31.9 pd=232.76 ps=232.76
* 20 kohm, plates settle in 7 ns
XRB0P plate0p select0 vss sky130_fd_pr__res_high_po w=0.35 l=19.1
XRB0N plate0n select0 vss sky130_fd_pr__res_high_po w=0.35 l=19.1
* selector on vmid, small because it drives the plate resistors only
XSP0 select0 band0 vmid vmid sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSN0 select0 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* band 1
* 0.52 pF for a 9% step
XCB1P plate1p outp sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XCB1N plate1n outn sky130_fd_pr__cap_mim_m3_1 w=16 l=16
* Ron under 4 ohm, Q above 60 at every corner
XSW1 plate1p band1 plate1n vss sky130_fd_pr__nfet_01v8 w=215 l=0.15 nf=43 ad=62.35 as=62.35 pd=454.94 ps=454.94
* 20 kohm, plates settle in 13 ns
XRB1P plate1p select1 vss sky130_fd_pr__res_high_po w=0.35 l=19.1
XRB1N plate1n select1 vss sky130_fd_pr__res_high_po w=0.35 l=19.1
* selector on vmid, small because it drives the plate resistors only
XSP1 select1 band1 vmid vmid sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSN1 select1 band1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* centring
* sets code 1 to 2.50 GHz at tt and Vtune 0.9 V
XCCP outp vss sky130_fd_pr__cap_mim_m3_1 w=13.35 l=13.35
XCCN outn vss sky130_fd_pr__cap_mim_m3_1 w=13.35 l=13.35

* wire estimates
cw_outp outp vss 20f
cw_outn outn vss 20f
cw_varp varp vss 10f
cw_varn varn vss 10f
cw_vtune vtune vss 10f
cw_plate0p plate0p vss 5f
cw_plate0n plate0n vss 5f
cw_plate1p plate1p vss 5f
cw_plate1n plate1n vss 5f
cw_select0 select0 vss 5f
cw_select1 select1 vss 5f

.ends vco_bank
