* cedwake start-up from a supply ramp with en tied high
* The step is capped at 10 ns; at 20 ns the count of clean cycles moved by 2 at ff_hot, and at 50 ns a step far
* above the control latch's regeneration time held its Q at its unstable mid-point for 3 us (design notes, "CI time").

.include ../spice/cedwake.spice

* Every node starts at 0 V, x0 and x1 included, so no reset has armed either thyristor
vdd vdd 0 pwl(0 0 1m {vdd})
ren vdd en 10k
vrange range_drive 0 0
rrange range_drive range 10k

.include trim_nominal.inc
xdut vdd 0 en range osc trim0 trim1 trim2 trim3 trim4 trim5 cedwake
cload osc 0 20f

.control
set wr_singlescale
set wr_vecnames
save v(vdd) v(en) v(osc)
tran 10n 1.3m uic
wrdata powerup.txt v(vdd) v(en) v(osc)
.endc
.end
