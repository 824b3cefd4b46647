* Threshold-referenced current source
.subckt cw_iref vdd vss en pb pc

* W/L 3: weak inversion, current density near the thyristor NMOS at firing
Xm1 b a vss vss sky130_fd_pr__nfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
* W/L 5: sets only the loop gain, and its Vgs keeps b low enough for the cascode at ss_cold
Xm2 pb b a vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58

* Ten equal res_high_po segments set I = Vgs(M1)/R, about 9.2 Mohm, for 141 kHz with the drawn core
Xr1 a r1 vss sky130_fd_pr__res_high_po w=0.35 l=916
Xr2 r1 r2 vss sky130_fd_pr__res_high_po w=0.35 l=916
Xr3 r2 r3 vss sky130_fd_pr__res_high_po w=0.35 l=916
Xr4 r3 r4 vss sky130_fd_pr__res_high_po w=0.35 l=916
Xr5 r4 r5 vss sky130_fd_pr__res_high_po w=0.35 l=916
Xr6 r5 r6 vss sky130_fd_pr__res_high_po w=0.35 l=916
Xr7 r6 r7 vss sky130_fd_pr__res_high_po w=0.35 l=916
Xr8 r7 r8 vss sky130_fd_pr__res_high_po w=0.35 l=916
Xr9 r8 r9 vss sky130_fd_pr__res_high_po w=0.35 l=916
Xr10 r9 vss vss sky130_fd_pr__res_high_po w=0.35 l=916

* W/L 40/1.5: weak-inversion diode for headroom, W*L 60 for matching
Xpa da pb vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
Xpb db pb vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
* W/L 40/1.5: same as the output cascode so both branches match
Xca pb pc da vdd sky130_fd_pr__pfet_01v8 w=40 l=1.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
Xcb b pc db vdd sky130_fd_pr__pfet_01v8 w=40 l=1.5 ad=11.6 as=11.6 pd=80.58 ps=80.58

* Cascode bias
* W/L 1/40 in two halves: moderate inversion leaves the mirror devices 0.15 to 0.18 V of Vsd
Xpc1 pm pc vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xpc2 pc pc pm vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
* W/L 1/2: a sixth of M1, about 7 nA
Xk pc a vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Start-up
* S is held high in power-down, or follows the supply ramp through Cs, and pulls pc low and pb toward b once en
* is high. M1's gate then empties S, so this path carries leakage only while the reference runs.
* W/L 1/1 switch and a 100 fF MIM: S drives two small gates and must follow a 1 ms supply ramp
Xpre s en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xcs vdd s sky130_fd_pr__cap_mim_m3_1 w=7 l=7
* W/L 10: empties S within a few hundred nanoseconds of the first current
Xsd s a vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* W/L 1: a strong kick is harmless on pc
Xsc pc s x vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xse x en vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* W/L 1 toward b, not to vss, so pb stops near b and the mirror is not driven far past its final current
Xsb pb s y vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xsbe y en b vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Collapse guard
* The kick can lift M1's gate past its final value, after which the loop may fall back toward zero current.
* Two long diodes from pb to b conduct only while pb - b is near two thresholds, which never happens while
* the reference runs, and restart it from such a collapse. W/L 1/4 keeps them below 5 pA at ff_hot.
Xst1 pb pb st1 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xst2 st1 st1 st2 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xste st2 en b vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Power-down
* W/L 1/1: static inverter and switches, L 1 against leakage at ff_hot
Xinvp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xinvn enb en vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xupb pb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xupc pc en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xdna a enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xdnb b enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Wire loads
Cw_a a vss 1f
Cw_b b vss 1f
Cw_da da vss 1f
Cw_db db vss 1f
Cw_pm pm vss 1f
Cw_s s vss 1f
Cw_x x vss 1f
Cw_y y vss 1f
Cw_st1 st1 vss 1f
Cw_st2 st2 vss 1f
Cw_enb enb vss 1f
Cw_r1 r1 vss 1f
Cw_r2 r2 vss 1f
Cw_r3 r3 vss 1f
Cw_r4 r4 vss 1f
Cw_r5 r5 vss 1f
Cw_r6 r6 vss 1f
Cw_r7 r7 vss 1f
Cw_r8 r8 vss 1f
Cw_r9 r9 vss 1f
.ends cw_iref
