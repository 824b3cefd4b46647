* cedwake start-up from enable

.include high_range.inc

.control
set wr_singlescale
set wr_vecnames
save v(vdd) v(en) v(osc)
tran 5n 400u
wrdata startup.txt v(vdd) v(en) v(osc)
.endc
.end
