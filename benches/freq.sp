* cedwake frequency in both ranges

.include both_ranges.inc

.control
set wr_singlescale
set wr_vecnames
save v(vdd) v(en) v(range) v(osc)
tran 5n 700u
wrdata freq.txt v(vdd) v(en) v(range) v(osc)
.endc
.end
