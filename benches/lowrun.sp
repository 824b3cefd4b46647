* cedwake in the low range from enable, 2 ms

* The latch race stalled the low range at ff_hot after 19 cycles (904 us). 2 ms holds 27 to 46 low-range
* periods over the corners, 1.4 to 2.4 times the cycles that the race needed. The step is capped at 100 ns, where
* the count of clean cycles agreed with a 5 ns run within one at every corner (design notes, "CI time").
.include ../spice/cedwake.spice

vdd vdd 0 {vdd}
ven en_drive 0 pwl(0 0 5u 0 5.01u {vdd})
ren en_drive en 10k
* Range high before en selects the low range from the first ramp
vrange range_drive 0 {vdd}
rrange range_drive range 10k

.include trim_nominal.inc
xdut vdd 0 en range osc trim0 trim1 trim2 trim3 trim4 trim5 cedwake
cload osc 0 20f

.control
set wr_singlescale
set wr_vecnames
save v(vdd) v(en) v(osc)
tran 100n 2.005m
wrdata lowrun.txt v(vdd) v(en) v(osc)
.endc
.end
