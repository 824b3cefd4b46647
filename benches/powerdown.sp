* cedwake supply current with en low

.include ../spice/cedwake.spice

* Run, then disable at 100 us
vdd vdd 0 {vdd}
ven en_drive 0 pwl(0 0 5u 0 5.01u {vdd} 100u {vdd} 100.01u 0)
ren en_drive en 10k
vrange range_drive 0 0
rrange range_drive range 10k

.include trim_nominal.inc
xdut vdd 0 en range osc trim0 trim1 trim2 trim3 trim4 trim5 cedwake
cload osc 0 20f

.control
set wr_singlescale
set wr_vecnames
save v(vdd) v(en) i(vdd)
tran 5n 210u
wrdata powerdown.txt v(vdd) v(en) i(vdd)
.endc
.end
