* cedwake noise of the charge current and of the thyristor trigger

.include ../spice/cedwake.spice

.param range_high=0

vdd vdd 0 {vdd}

* Charge path in phase 0 with vc0 held mid-ramp
* x0 is held at vdd by its reset, as it floats there during the ramp, so that Mp0 stays off
ren_q vdd en_q 10k
rs0n_q 0 s0n_q 10k
rs1n_q vdd s1n_q 10k
rr0_q 0 r0_q 10k
rr0n_q 0 r0n_q 10k
rr1_q vdd r1_q 10k
rr1n_q 0 r1n_q 10k
rrange_q 0 range_q 10k
vhold hold_q 0 dc 0.25 ac 1
vcharge vc0_q hold_q 0
xiref_q vdd 0 en_q pb_q pc_q cw_iref
xmirror_q vdd 0 pb_q pc_q s0n_q s1n_q vc0_q vc1_q trim0 trim1 trim2 trim3 trim4 trim5 cw_mirror
xcore_q vdd 0 vc0_q vc1_q r0_q r0n_q r1_q r1n_q range_q d0_q d1_q cw_core
cw_pb_q pb_q 0 5f
cw_pc_q pc_q 0 5f
cw_vc1_q vc1_q 0 10f
cg_d0_q d0_q 0 2.5f
cg_d1_q d1_q 0 2.5f

* Charge current as a voltage, 1 V per A
hcharge charge_noise 0 vcharge 1

* Thyristor NMOS with vc0 held at a trial trigger level and x0 held at vdd by its reset
vtrigger trigger_t 0 dc 0.4 ac 1
vcore_t vdd vdd_t 0
rr0_t 0 r0_t 10k
rr0n_t 0 r0n_t 10k
rr1_t vdd r1_t 10k
rr1n_t 0 r1n_t 10k
rrange_t 0 range_t 10k
xcore_t vdd_t 0 trigger_t vc1_t r0_t r0n_t r1_t r1n_t range_t d0_t d1_t cw_core
cw_vc1_t vc1_t 0 10f
cg_d0_t d0_t 0 2.5f
cg_d1_t d1_t 0 2.5f
htrigger trigger_noise 0 vcore_t 1

* Whole macro for the ramp time, the period and the trigger level
ven en_drive 0 pwl(0 0 5u 0 5.01u {vdd})
ren en_drive en 10k
vrange range_drive 0 {range_high*vdd}
rrange range_drive range 10k
.include trim_nominal.inc
xdut vdd 0 en range osc trim0 trim1 trim2 trim3 trim4 trim5 cedwake
cload osc 0 20f

* Keep the Sparse solver, because KLU gives wrong .noise results
.option sparse

.control
set wr_singlescale
set wr_vecnames
set filetype=ascii

* Operating point of the charge path
op
wrdata noise_op.txt i(vcharge)
destroy all

* Charge current spectrum, one device a column
noise v(charge_noise) vhold dec 20 1 100meg 1
setplot noise1
write noise_charge.raw
destroy all

* Thyristor NMOS current against its gate
dc vtrigger 0.2 0.7 5m
wrdata noise_trigger_dc.txt i(vcore_t)
destroy all

* Thyristor NMOS spectra at trial trigger levels
foreach level 0.25 0.30 0.35 0.40 0.45 0.50 0.55 0.60 0.65
  alter vtrigger dc = $level
  noise v(trigger_noise) vtrigger dec 20 1 100meg
  setplot noise1
  write noise_trigger_{$level}.raw frequency inoise_spectrum onoise_spectrum
  destroy all
end

* Ramp and period in the high range
save v(vdd) v(en) v(osc) v(xdut.xblocks.r0) v(xdut.xblocks.vc0) v(xdut.xblocks.xcore.x0)
tran 5n 100u
wrdata noise_high.txt v(vdd) v(en) v(osc) v(xdut.xblocks.r0) v(xdut.xblocks.vc0) v(xdut.xblocks.xcore.x0)
destroy all

* Ramp and period in the low range
alterparam range_high=1
reset
save v(vdd) v(en) v(osc) v(xdut.xblocks.r0) v(xdut.xblocks.vc0) v(xdut.xblocks.xcore.x0)
tran 5n 320u
wrdata noise_low.txt v(vdd) v(en) v(osc) v(xdut.xblocks.r0) v(xdut.xblocks.vc0) v(xdut.xblocks.xcore.x0)
.endc
.end
