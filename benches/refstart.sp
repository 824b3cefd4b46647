* cedwake reference start-up

* en case: supply up in 10 ns, en driven high at 5 us, then a forced collapse of the loop at 150 us
* ramp case: supply ramped over 1 ms, en tied to it, no collapse
* The step is capped at 20 ns, where every judged figure agreed with a 5 ns run at every corner; at 50 ns the
* collapse time moved by more than its tolerance at ff_hot (design notes, "CI time").
.param ramp=10n tie=1e12 drive=10k collapse=150u

vdd vdd 0 pwl(0 0 {ramp} {vdd})
ven en_drive 0 pwl(0 0 5u 0 5.01u {vdd})
ren en_drive en {drive}
rtie vdd en {tie}

* Phase 0 steered, both outputs held mid-ramp
rs0n 0 s0n 10k
rs1n vdd s1n 10k
vout vc0 0 0.3
vout1 vc1 0 0.3

xiref vdd 0 en pb pc cw_iref
.include trim_nominal.inc
xmirror vdd 0 pb pc s0n s1n vc0 vc1 trim0 trim1 trim2 trim3 trim4 trim5 cw_mirror
cw_en en 0 5f
cw_pb pb 0 5f
cw_pc pc 0 5f

* Forced collapse: M1's gate a and M2's gate b pulled to vss and pb to vdd for 2 us
* The pull on pb is driven from the vdd net, so that it stays off while the supply ramps
vhold hold_drive 0 pwl(0 0 {collapse} 0 {collapse+10e-9} {vdd} {collapse+2e-6} {vdd} {collapse+2.01e-6} 0)
rhold hold_drive hold 10k
vholdb holdb_drive vdd pwl(0 0 {collapse} 0 {collapse+10e-9} {-vdd} {collapse+2e-6} {-vdd} {collapse+2.01e-6} 0)
rholdb holdb_drive holdb 10k
xholda xiref.a hold 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xholdb xiref.b hold 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xholdp pb holdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.control
set wr_singlescale
set wr_vecnames
save v(vdd) v(en) v(hold) i(vout) @m.xiref.xpk.msky130_fd_pr__pfet_01v8[id] @m.xiref.xpk1.msky130_fd_pr__pfet_01v8[id]
tran 20n 850u
wrdata refstart_en.txt v(vdd) v(en) v(hold) i(vout)

* Print the start-up comparison copies' current just before the collapse
let copies = abs(@m.xiref.xpk.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xiref.xpk1.msky130_fd_pr__pfet_01v8[id])
meas tran copies_a find copies at=145u
let copies_na = 1e9 * copies_a
print copies_na

* Print saturation margins at the end of the run
let m2_margin_mv = 1000 * (abs(@m.xiref.xm2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xiref.xm2.msky130_fd_pr__nfet_01v8[vdsat]))
let diode_margin_mv = 1000 * (abs(@m.xiref.xpa.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xiref.xpa.msky130_fd_pr__pfet_01v8[vdsat]))
let mirror_margin_mv = 1000 * (abs(@m.xiref.xpb.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xiref.xpb.msky130_fd_pr__pfet_01v8[vdsat]))
let copy_margin_mv = 1000 * (abs(@m.xmirror.xp.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xmirror.xp.msky130_fd_pr__pfet_01v8[vdsat]))
let cascode_margin_mv = 1000 * (abs(@m.xiref.xcb.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xiref.xcb.msky130_fd_pr__pfet_01v8[vdsat]))
let copy_cascode_margin_mv = 1000 * (abs(@m.xmirror.xc.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xmirror.xc.msky130_fd_pr__pfet_01v8[vdsat]))
print m2_margin_mv diode_margin_mv mirror_margin_mv copy_margin_mv cascode_margin_mv copy_cascode_margin_mv
destroy all

alterparam ramp=1m
alterparam tie=10k
alterparam drive=1e12
alterparam collapse=1
reset
save v(vdd) v(en) i(vout)
tran 20n 1.3m
wrdata refstart_ramp.txt v(vdd) v(en) i(vout)
.endc
.end
