* cw_core decision at both slews

.include ../spice/cw_iref.spice
.include ../spice/cw_mirror.spice

.param range_high=0

* Supply and enable
vdd vdd 0 {vdd}
ven en_drive 0 pwl(0 0 5u 0 5.01u {vdd})
ren en_drive en 10k

* Phase 0 reset, released 80 us after en to let the reference settle; it takes 42 us to 5% at ss_cold
vr0 r0_drive 0 pwl(0 {vdd} 85u {vdd} 85.01u 0)
rr0 r0_drive r0 10k
vr0n r0n_drive 0 pwl(0 0 85u 0 85.01u {vdd})
rr0n r0n_drive r0n 10k

* Phase 1 held in reset, current steered to vc0
vr1 r1_drive 0 {vdd}
rr1 r1_drive r1 10k
vr1n r1n_drive 0 0
rr1n r1n_drive r1n 10k
vs0n s0n_drive 0 0
rs0n s0n_drive s0n 10k
vs1n s1n_drive 0 {vdd}
rs1n s1n_drive s1n 10k

* Range, raised during the reset of the low-range run
vrange range_drive 0 pwl(0 0 20u 0 20.01u {range_high*vdd})
rrange range_drive range 10k

xiref vdd 0 en pb pc cw_iref
.include trim_nominal.inc
xmirror vdd 0 pb pc s0n s1n vc0 vc1 trim0 trim1 trim2 trim3 trim4 trim5 cw_mirror
xcore vdd 0 vc0 vc1 r0 r0n r1 r1n range d0 d1 cw_core

* Wiring estimates of the top level
cw_en en 0 5f
cw_range range 0 5f
cw_pb pb 0 5f
cw_pc pc 0 5f
cw_s0n s0n 0 5f
cw_s1n s1n 0 5f
cw_vc0 vc0 0 10f
cw_vc1 vc1 0 10f
cw_r0 r0 0 5f
cw_r0n r0n 0 5f
cw_r1 r1 0 5f
cw_r1n r1n 0 5f
cw_d0 d0 0 5f
cw_d1 d1 0 5f

* Latch inputs of cw_ctl
* Each of d0 and d1 drives one 0.42/0.5 NMOS and one 0.42/0.5 PMOS gate, which take 4.6 fC over a
* 1.8 V swing at tt (2.5 fF).
cg_d0 d0 0 2.5f
cg_d1 d1 0 2.5f

.control
set wr_singlescale
set wr_vecnames

* Run the high range
save v(vdd) v(r0) v(range) v(vc0) v(d0)
tran 5n 105u
wrdata decision_high.txt v(vdd) v(r0) v(range) v(vc0) v(d0)
destroy all

* Run the low range
alterparam range_high=1
reset
save v(vdd) v(r0) v(range) v(vc0) v(d0)
tran 5n 165u
wrdata decision_low.txt v(vdd) v(r0) v(range) v(vc0) v(d0)
.endc
.end
