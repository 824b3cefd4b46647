* Charge current mirror with its production trim
*
* The copy is built of one unit PMOS, W/L 1/2.4, the same unit as the reference diodes of cw_iref (64 units
* each), so that the copy ratio is the count of units that conduct over 64. A base of 45 units is always on;
* six groups of 1, 2, 3, 6, 11 and 21 units are switched by trim0 to trim5, each behind its own series switch
* on the drain side, so the gates never leave pb and its load does not move with the code. The codes reach 45
* to 89 units, a copy ratio of 0.703 to 1.391; code 26 (trim1, trim3, trim4 high: 2 + 6 + 11 units) gives 64
* units, a ratio of 1.0, the nominal code. The weights are below binary: a unit of 2.4 um2 has about 7.5%
* current sigma, and each carry's step (the next group against all the groups below it, 1 to -2 units) plus
* three sigma of its own error stays below 1.5 units, 2.4% of nominal, so mismatch leaves no larger gap
* between the ratios that some code reaches. Each group is one instance with mult equal to m, because the kit
* divides an instance's mismatch by the square root of mult: so written, a group draws the mismatch of its m
* separate units, and with m alone it would draw that of one.
.subckt cw_mirror vdd vss pb pc s0n s1n vc0 vc1 trim0 trim1 trim2 trim3 trim4 trim5

* Base: 45 units. W/L 1/2.4: weak inversion near 0.7 nA a unit, and 2.4 um2 a unit for the mismatch above
Xp d pb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2.4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=45 mult=45

* Switched groups of units, each with a W/L 1/1 switch between its drains and d. With its gate at vss the
* switch carries at most 21 units (about 16 nA) at 0.5 mV at ss_cold, so the units keep the base's Vsd and the
* copy cascode keeps its 420 mV of margin at the highest code; an open switch leaks under 1 fA at ff_hot,
* against 0.7 nA a unit
Xg0 u0 pb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2.4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1 mult=1
Xg1 u1 pb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2.4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2 mult=2
Xg2 u2 pb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2.4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=3 mult=3
Xg3 u3 pb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2.4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=6 mult=6
Xg4 u4 pb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2.4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=11 mult=11
Xg5 u5 pb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2.4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=21 mult=21
Xw0 d t0n u0 vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xw1 d t1n u1 vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xw2 d t2n u2 vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xw3 d t3n u3 vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xw4 d t4n u4 vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xw5 d t5n u5 vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Trim inputs: one static W/L 1/1 inverter a bit turns a high trim input into a switch gate at vss; L 1 against
* leakage at ff_hot, as the power-down inverter of cw_iref
Xi0p t0n trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xi0n t0n trim0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xi1p t1n trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xi1n t1n trim1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xi2p t2n trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xi2n t2n trim2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xi3p t3n trim3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xi3n t3n trim3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xi4p t4n trim4 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xi4n t4n trim4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xi5p t5n trim5 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xi5n t5n trim5 vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Copy cascode. W/L 40/1.5: equal to the reference's cascodes; at the highest code it carries 1.39 times the
* reference current, and its larger Vsg lifts the units' drains and takes about 13 mV off their Vsd (153 to 140 mV
* at ss_cold, codes 26 and 63)
Xc m pc d vdd sky130_fd_pr__pfet_01v8 w=40 l=1.5 ad=11.6 as=11.6 pd=80.58 ps=80.58

* Steering switches
* W/L 10/0.5: conduct 70 nA at a low source voltage so the cascode stays saturated up to vck = 0.8 V
Xs0 vc0 s0n m vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xs1 vc1 s1n m vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* Wire loads
Cw_d d vss 1f
Cw_m m vss 1f
.ends cw_mirror
