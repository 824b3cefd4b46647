* cedwake high-range frequency, one mismatch sample

.include high_range.inc

.control
set wr_singlescale
set wr_vecnames
save v(vdd) v(en) v(osc)
tran 5n 160u
wrdata mc.txt v(vdd) v(en) v(osc)
.endc
.end
