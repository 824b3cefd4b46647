* cedwake start-up from a supply ramp with en tied high
* The step is capped at 5 ns: at 10 ns the count of clean cycles agreed with it at the three corners but fell to 4
* at ff, 70 C and 1.6 V, and at 50 ns the control latch's Q stopped at its unstable mid-point for 3 us at ff_hot
* (design notes, "CI time").

.include ../spice/cedwake.spice

* Every node starts at 0 V, x0 and x1 included, so no reset has armed either thyristor
vdd vdd 0 pwl(0 0 1m {vdd})
ren vdd en 10k
vrange range_drive 0 0
rrange range_drive range 10k

.include trim_nominal.inc
xdut vdd 0 en range osc trim0 trim1 trim2 trim3 trim4 trim5 cedwake
cload osc 0 20f

* KLU in place of the default Sparse 1.3 solver: 7 to 10% less time at the same 5 ns step, the same counts of clean
* cycles and frequencies within 0.05% at tt, ss_cold, ff_hot and ff, 70 C, 1.6 V (design notes, "CI time")
.option klu

.control
set wr_singlescale
set wr_vecnames
save v(vdd) v(en) v(osc)
tran 5n 1.3m uic
wrdata powerup.txt v(vdd) v(en) v(osc)
.endc
.end
