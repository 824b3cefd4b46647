* cedwake supply power, settled, high range

.include ../spice/cedwake.spice

* Supply split by block
vdd vdd 0 {vdd}
viref vdd_iref vdd 0
vmirror vdd_mirror vdd 0
vcore vdd_core vdd 0
vctl vdd_ctl vdd 0

* Drivers
ven en_drive 0 pwl(0 0 5u 0 5.01u {vdd})
ren en_drive en 10k
vrange range_drive 0 0
rrange range_drive range 10k

.include trim_nominal.inc
xdut vdd_iref vdd_mirror vdd_core vdd_ctl 0 en range osc trim0 trim1 trim2 trim3 trim4 trim5 cedwake_blocks
cload osc 0 20f

.control
set wr_singlescale
set wr_vecnames
save v(vdd) v(en) v(osc) i(viref) i(vmirror) i(vcore) i(vctl)
tran 5n 200u
wrdata power.txt v(vdd) v(en) v(osc) i(viref) i(vmirror) i(vcore) i(vctl)
.endc
.end
