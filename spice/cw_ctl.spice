* Phase control latch
.subckt cw_ctl vdd vss en d0 d1 r0 r0n r1 r1n s0n s1n osc

* Enable buffer
* W/L 0.42/0.5: smallest long-channel size, en settles once
XPenb enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNenb enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPena ena enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNena ena enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Latch
* W/L 0.42/0.5: light loads, the set path carries only a few fF
XPqb1 qb_m d0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPqb2 qb q qb_m vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNqb1 qb d0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNqb2 qb q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* W/L 1/0.5: three-high pull-up wide enough that Q completes its edge before qr moves
XPq1 q_m1 enb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPq2 q_m2 d1 q_m1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPq3 q qb q_m2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNq1 q d1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNq2 q enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNq3 q qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Regenerated copy of Q
* The fired thyristor is reset from this copy alone, and every driver takes it, so d0 (d1) stays asserted until
* the latch has switched. The Schmitt trigger follows Q only past about two thirds of its swing, and its own
* feedback completes the edge, so no gate reads a Q that is still moving.
* W/L 0.42/0.5: feedback pair as strong as the input pair puts the thresholds near 2/3 and 1/3 of the supply
XPsa qs_p q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPsb qsb q qs_p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPsf vss qsb qs_p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNsa qs_n q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNsb qsb q qs_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNsf vdd qsb qs_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* W/L 0.42/1.5: a slow edge into the first tap and the two reset gates, so the fired d turns down 2.2 ns
* (ff_hot) to 5.4 ns (ss_cold) after Q has crossed 90% of the supply (10% falling), on the handover bench
XPqr qr qsb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNqr qr qsb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Delay taps
* Each tap is two inverters with long pull-ups, so each edge of qr meets one slow rise. A static
* long head is not used because its channel charge dumps into the output when the switch closes.
* W/L 0.42/2.5 pull-ups: 2.6 ns from the reset edge to the first switch edge at ff_hot
XPd1a qd1_b qr vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNd1a qd1_b qr vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPd1b qd1 qd1_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNd1b qd1 qd1_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* W/L 0.42/2.2 pull-ups: 2.4 ns between the two switch edges at ff_hot
XPd2a qd2_b qd1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNd2a qd2_b qd1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPd2b qd2 qd2_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNd2b qd2 qd2_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* W/L 0.42/2.2 and 0.42/3.2 pull-ups: the slow rise of qd3 alone holds r1 2.0 ns behind s0n at ff_hot
XPd3a qd3_b qd2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNd3a qd3_b qd2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPd3b qd3 qd3_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=3.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNd3b qd3 qd3_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Phase 0 reset
* W/L 0.42/0.5: r0n falls with qr and rises after the last tap
XPr0a r0_m1 enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPr0b r0_m2 qd3 r0_m1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPr0c r0n qr r0_m2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNr0a r0n enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNr0b r0n qd3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNr0c r0n qr vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* W/L 0.42/0.5: drives one 1/0.5 gate and 5 fF
XPr0 r0 r0n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNr0 r0 r0n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Phase 1 reset
* W/L 0.42/0.5: r1 rises with qr and falls after the last tap
XPr1a r1 ena vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPr1b r1 qd3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPr1c r1 qr vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNr1a r1 qr r1_m1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNr1b r1_m1 qd3 r1_m2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNr1c r1_m2 ena vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* W/L 0.42/0.5: drives the 0.42/0.5 reset PMOS of x1 and 5 fF
XPr1n r1n r1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNr1n r1n r1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Phase 1 switch
* W/L 0.42/0.5: s1n falls at the first tap and rises after the second
XPs1a s1n_m qd1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPs1b s1n qd2 s1n_m vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPs1c s1n ena vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNs1a s1n qd1 s1n_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNs1b s1n qd2 s1n_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNs1c s1n_n ena vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Phase 0 switch
* Drive s0n from the inverted half-taps, so it falls with the first tap and rises with the
* second without a separate AND gate.
* W/L 0.84/0.5 in the two-high pull-up, 0.42/0.5 elsewhere: the 10/0.5 steering switch and 5 fF
XPs0a s0n_m qd1_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPs0b s0n qd3_b s0n_m vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPs0c s0n ena vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNs0a s0n qd1_b s0n_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNs0b s0n qd3_b s0n_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNs0c s0n_n ena vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Clock buffer
* Take osc from r1 to spare a stage. It then rises with the last tap and falls with Q, and it
* stays low while en is low.
* W/L 0.84/0.5 pull-up: 20 fF and a standard-cell input
XPosc osc r1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNosc osc r1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Wire estimate
Cw_enb enb vss 1f
Cw_ena ena vss 1f
Cw_qb_m qb_m vss 1f
Cw_qb qb vss 1f
Cw_q_m1 q_m1 vss 1f
Cw_q_m2 q_m2 vss 1f
Cw_q q vss 1f
Cw_qs_p qs_p vss 1f
Cw_qs_n qs_n vss 1f
Cw_qsb qsb vss 1f
Cw_qr qr vss 1f
Cw_qd1_b qd1_b vss 1f
Cw_qd1 qd1 vss 1f
Cw_qd2_b qd2_b vss 1f
Cw_qd2 qd2 vss 1f
Cw_qd3_b qd3_b vss 1f
Cw_qd3 qd3 vss 1f
Cw_r0_m1 r0_m1 vss 1f
Cw_r0_m2 r0_m2 vss 1f
Cw_r1_m1 r1_m1 vss 1f
Cw_r1_m2 r1_m2 vss 1f
Cw_s1n_m s1n_m vss 1f
Cw_s1n_n s1n_n vss 1f
Cw_s0n_m s0n_m vss 1f
Cw_s0n_n s0n_n vss 1f

.ends
