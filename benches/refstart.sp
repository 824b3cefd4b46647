* cedwake reference start-up

* en case: supply up in 10 ns, en driven high at 5 us
* ramp case: supply ramped over 1 ms, en tied to it
.param ramp=10n tie=1e12 drive=10k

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

.control
set wr_singlescale
set wr_vecnames
save v(vdd) v(en) i(vout)
tran 5n 200u
wrdata refstart_en.txt v(vdd) v(en) i(vout)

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
reset
save v(vdd) v(en) i(vout)
tran 5n 1.3m
wrdata refstart_ramp.txt v(vdd) v(en) i(vout)
.endc
.end
