* cedwake start-up from a 3 ms supply ramp with en tied high

* The latch race stalled the oscillator during a 3 ms ramp at ff_hot (vdd near 1.8 V). Over a slower ramp the
* loop runs about 200 high-range periods with a supply still rising, each a hand-over at a new supply. 300 us
* after the ramp holds over 30 settled periods at the slowest corner. The step is capped at 5 ns: at 20 ns a
* decision at ff_hot left the control latch half-way and the count of clean cycles fell from 52 to 25, and at 10 ns
* the same happened at ff, 70 C and 1.6 V (design notes, "CI time").
.include ../spice/cedwake.spice

* Every node starts at 0 V, x0 and x1 included, so no reset has armed either thyristor
vdd vdd 0 pwl(0 0 3m {vdd})
ren vdd en 10k
vrange range_drive 0 0
rrange range_drive range 10k

.include trim_nominal.inc
xdut vdd 0 en range osc trim0 trim1 trim2 trim3 trim4 trim5 cedwake
cload osc 0 20f

* KLU in place of the default Sparse 1.3 solver: about 9% less time at the same 5 ns step, the same counts of clean
* cycles and frequencies within 0.1% at tt, ss_cold, ff_hot and ff, 70 C, 1.6 V (design notes, "CI time")
.option klu

.control
set wr_singlescale
set wr_vecnames
save v(vdd) v(en) v(osc)
tran 5n 3.3m uic
wrdata slowramp.txt v(vdd) v(en) v(osc)
.endc
.end
