* Divide-by-8 clock chain

.subckt divider vdd vss clkp clkn idiv div8

* clock coupling from the buffer, 824 fF against about 60 fF of clock gates
XCclockp clkp clockp sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCclockn clkn clockn sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* clock-gate bias, 2.8 kohm, 2.5 ns with the coupling MIM
XRclockp clockp idiv vss sky130_fd_pr__res_high_po w=0.35 l=1.9
XRclockn clockn biaslow vss sky130_fd_pr__res_high_po w=0.35 l=1.9

* Keep clockp 180 mV above clockn, so that a still clock leaves the master transparent and the slave
* holding instead of letting the two latches run as a ring. idiv flows through the string into the diode.
* The offset is no larger, since the buffer must give the divider that much more clock swing at rate 0.
XRoffset idiv biaslow vss sky130_fd_pr__res_high_po w=1.41 l=6.61
XRstring biaslow ndiode vss sky130_fd_pr__res_high_po w=1.41 l=7.36
XCbiashigh idiv vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCbiaslow biaslow vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* tail reference, 100 uA at gm/ID 12
XMdivdiode ndiode ndiode vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16

* master latch, transparent while clockp is high
* loads 1.11 kohm for 0.5 V at 450 uA, track pair switched fully by that swing,
* hold pair at gm R 2 (fast), clock pair at gm/ID 15 so the offset steers it, tail 4.5 x idiv
* The drawn rows are common-centroid, AABBBBAA for the track and hold pairs and AABBAABBBBAABBAA for the
* clock pair, and a row can only change device at a shared source. So the track pair has four fingers a
* side instead of one, the hold pair four instead of two and the clock pair eight instead of five, at the
* same width and length.
XRmasterp vdd masterp vss sky130_fd_pr__res_high_po w=1.41 l=3.62
XRmastern vdd mastern vss sky130_fd_pr__res_high_po w=1.41 l=3.62
XMmastertrackp mastern slaven mastertrack vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=2.32 as=2.32 pd=18.32 ps=18.32
XMmastertrackn masterp slavep mastertrack vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=2.32 as=2.32 pd=18.32 ps=18.32
XMmasterholdp mastern masterp masterhold vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=4 ad=3.48 as=3.48 pd=26.32 ps=26.32
XMmasterholdn masterp mastern masterhold vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=4 ad=3.48 as=3.48 pd=26.32 ps=26.32
XMmasterclocktrack mastertrack clockp mastertail vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=11.6 as=11.6 pd=84.64 ps=84.64
XMmasterclockhold masterhold clockn mastertail vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=11.6 as=11.6 pd=84.64 ps=84.64
XMmastertail mastertail ndiode vss vss sky130_fd_pr__nfet_01v8 w=72 l=0.5 nf=9 ad=20.88 as=20.88 pd=149.22 ps=149.22

* slave latch, transparent while clockn is high, sized and fingered as the master
XRslavep vdd slavep vss sky130_fd_pr__res_high_po w=1.41 l=3.62
XRslaven vdd slaven vss sky130_fd_pr__res_high_po w=1.41 l=3.62
XMslavetrackp slaven masterp slavetrack vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=2.32 as=2.32 pd=18.32 ps=18.32
XMslavetrackn slavep mastern slavetrack vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=2.32 as=2.32 pd=18.32 ps=18.32
XMslaveholdp slaven slavep slavehold vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=4 ad=3.48 as=3.48 pd=26.32 ps=26.32
XMslaveholdn slavep slaven slavehold vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=4 ad=3.48 as=3.48 pd=26.32 ps=26.32
XMslaveclocktrack slavetrack clockn slavetail vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=11.6 as=11.6 pd=84.64 ps=84.64
XMslaveclockhold slavehold clockp slavetail vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=11.6 as=11.6 pd=84.64 ps=84.64
XMslavetail slavetail ndiode vss vss sky130_fd_pr__nfet_01v8 w=72 l=0.5 nf=9 ad=20.88 as=20.88 pd=149.22 ps=149.22

* converter, 400 uA tail for full swing up to 2.25 GHz at slow, mirror load,
* then an inverter with its threshold raised toward the middle of the converter's swing
* The pair is 5 um a side, half the delay table's width. It loads the slave's outputs, and only the
* side whose drain is convout kicks the full converter swing back into slaven, so the wider pair
* left the drawn slave lopsided and dropped edges under mismatch.
XMconvp convmirror slavep convtail vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=2 ad=1.45 as=1.45 pd=11.16 ps=11.16
XMconvn convout slaven convtail vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=2 ad=1.45 as=1.45 pd=11.16 ps=11.16
XMconvloadd convmirror convmirror vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
XMconvloado convout convmirror vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
XMconvtail convtail ndiode vss vss sky130_fd_pr__nfet_01v8 w=64 l=0.5 nf=8 ad=18.56 as=18.56 pd=132.64 ps=132.64
* The inverter is 2/6 um, twice its first size, because the drawn half line holds about 13 fF of wiring
* against the 5 fF estimated, and half no longer reached the rails at slow.
XMconvinvn half convout vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMconvinvp half convout vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* first TSPC stage, clocked by half, toggles quarter, 1.5/3 um devices toggle to 2.5 GHz at slow into
* the table's 15 fF, which the drawn quarter line with the second stage's clock pin exceeds
* The input stack is twice the stage's width, because the drawn quarterfirst holds about 11 fF of wiring,
* and a stack of the stage's width no longer charged it within half a clock at slow.
XMquarterinp quarterstack quarter vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMquarterclkp quarterfirst half quarterstack vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMquarterinn quarterfirst quarter vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMquarterprep quartersecond half vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMquarterevaln quartersecond quarterfirst quarterfoot vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMquarterclkn quarterfoot half vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMquarteroutp quarter quartersecond vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMquarteroutclk quarter half quarterdrop vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMquarteroutn quarterdrop quartersecond vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* The dynamic nodes leak to a middle level under a still clock, and a TSPC stage clocked from a middle
* level runs as a three-stage ring. Weak keepers hold quarter while half is low and quartersecond while
* half is high. They are 1 um long, because a stronger keeper on quartersecond wins the race against a
* heavily loaded output at the clock edge.
XMquarterkeep1 quarterkeep quarterfirst vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMquarterkeep2 quarter half quarterkeep vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMquarterkeep3 quarter quarterfirst quarterdrop vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMquarterkeep4 quartersecond quarter vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMquarterkeep5 quartersecond quarter quarterfoot vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* second TSPC stage, clocked by quarter, toggles div8, 0.75/1.5 um devices toggle to 1.5 GHz at slow into 17 fF
XMeighthinp eighthstack div8 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMeighthclkp eighthfirst quarter eighthstack vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMeighthinn eighthfirst div8 vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XMeighthprep eighthsecond quarter vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMeighthevaln eighthsecond eighthfirst eighthfoot vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMeighthclkn eighthfoot quarter vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMeighthoutp div8 eighthsecond vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMeighthoutclk div8 quarter eighthdrop vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMeighthoutn eighthdrop eighthsecond vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMeighthkeep1 eighthkeep eighthfirst vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMeighthkeep2 div8 quarter eighthkeep vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMeighthkeep3 div8 eighthfirst eighthdrop vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMeighthkeep4 eighthsecond div8 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMeighthkeep5 eighthsecond div8 eighthfoot vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends divider
