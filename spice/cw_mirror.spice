* Charge current mirror
.subckt cw_mirror vdd vss pb pc s0n s1n vc0 vc1

* W/L 40/1.5: equal to the reference branches, W*L 60 for matching
Xp d pb vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
Xc m pc d vdd sky130_fd_pr__pfet_01v8 w=40 l=1.5 ad=11.6 as=11.6 pd=80.58 ps=80.58

* Steering switches
* W/L 10/0.5: conduct 50 nA at a low source voltage so the cascode stays saturated up to vck = 0.8 V
Xs0 vc0 s0n m vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xs1 vc1 s1n m vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* Wire loads
Cw_d d vss 1f
Cw_m m vss 1f
.ends cw_mirror
