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

* 64 units of W/L 1/2.4 each, the unit of cw_mirror's trim copy, so that the copy ratio is a count of units:
* W/L 26.7 in all, a weak-inversion diode for headroom, and 154 um2 for matching
Xpa da pb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2.4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=64 mult=64
Xpb db pb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2.4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=64 mult=64
* W/L 40/1.5: same as the output cascode so both branches match
Xca pb pc da vdd sky130_fd_pr__pfet_01v8 w=40 l=1.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
Xcb b pc db vdd sky130_fd_pr__pfet_01v8 w=40 l=1.5 ad=11.6 as=11.6 pd=80.58 ps=80.58

* About 0.6 pF MIM on b, 17 x 17 um: while the loop regenerates at its start, M2's gate b must not outrun its
* source a, which carries M1's gate and the resistor (about 0.4 pF through 9.2 Mohm); with b this slow the current
* rises with a and peaks at 1.2 to 1.4 times its final value at every corner and crossing, against 2.5 to 3.6 without it
Xcb2 b vss sky130_fd_pr__cap_mim_m3_1 w=17 l=17

* Cascode bias
* W/L 1/40 in two halves: moderate inversion leaves the mirror devices 0.15 to 0.18 V of Vsd
Xpc1 pm pc ps vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xpc2 pc pc pm vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
* W/L 1/1 switch: cuts the bias diodes in power-down, when pc is held at vss; it carries 7 nA with a few mV
Xpcs ps enb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* W/L 1/2: a sixth of M1, about 7 nA
Xk pc a vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Start-up
* The start is ended by the loop's own two branch currents: a 1/40 copy of the mirror current on pb is compared
* with a quarter-size replica of M1 on M1's gate a. Each comparison node stays high while the mirror delivers more
* than ten times what M1 sinks, which is so from en until the loop nears its operating point, and holds its
* preset level while both currents are zero. In power-down pc already sits at vss and pb at vdd, so en moves no
* large gate: the loop starts from the tie alone, with the cascodes fully on.
* J1 holds pc at vss. W/L 1/4.5 copy, uncascoded so that it still pulls J1 up when a starved cascode has left pb
* near a; W/L 1/4 replica, a twelfth of M1, sinks ten times the copy at the operating point. The copies are long so
* that the two draw under 1 nA once started
Xpk1 j1 pb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xjs1 j1 a vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* W/L 1/1 preset in power-down; 1.2 x 1.2 um MIM, about 4 fF, small so that J1 falls well before J
Xjp1 j1 en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xcj1 vdd j1 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
* W/L 1/1 pull on pc behind an en switch: pc holds the cascode gates, so a strong pull moves no current by itself
Xtc pc j1 x vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xtce x en vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* J holds the tie. Same comparison, with the copy cascoded on pc so that it measures the mirror as it will run;
* the 3 x 3 um MIM, about 20 fF, makes J fall 8 to 9 us after J1 at half the supply (tt, ss_cold, ff_hot), so that the
* tie holds b when the release of pc couples into pb and b, and lets J follow a 1 ms supply ramp while the currents
* are zero; at 4 x 4 um the tie held on too long at ff_passives_high and the current peaked at 1.6 times its final value
Xpk dj pb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xck j pc dj vdd sky130_fd_pr__pfet_01v8 w=1 l=1.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xjs j a vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xjp j en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xcj vdd j sky130_fd_pr__cap_mim_m3_1 w=3 l=3
* Tie: a W/L 1/1 diode from pb, then the switch on J and the en switch, into b. One threshold above b it stops
* pulling pb, so holding it cannot drive the mirror past its operating point; at the operating point its source
* sits below b and the switch's gate near vss, so it carries nothing
Xtv pb pb ty vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xtb ty j tw vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xte tw en b vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Collapse guard
* Should the loop still fall back toward zero current, two long diodes from pb to b, which conduct only while
* pb - b is near two thresholds, restart it; that never happens while the reference runs. W/L 1/4 keeps them
* below 5 pA at ff_hot.
Xst1 pb pb st1 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xst2 st1 st1 st2 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xste st2 en b vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Power-down
* W/L 1/1: static inverter and switches, L 1 against leakage at ff_hot; pb is held at vdd and pc at vss
Xinvp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xinvn enb en vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xupb pb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xdnc pc enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xdna a enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xdnb b enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Wire loads
Cw_a a vss 1f
Cw_b b vss 1f
Cw_da da vss 1f
Cw_db db vss 1f
Cw_pm pm vss 1f
Cw_ty ty vss 1f
Cw_tw tw vss 1f
Cw_j j vss 1f
Cw_x x vss 1f
Cw_j1 j1 vss 1f
Cw_ps ps vss 1f
Cw_dj dj vss 1f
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
