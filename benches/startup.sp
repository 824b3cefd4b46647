* cedwake start-up from enable
* The step is capped at 5 ns: at 10 ns the figures agreed with it at the three corners, but at ff, 70 C and 1.6 V
* the control latch let go of Q after d0's pulse and osc lost edges (design notes, "CI time").

.include high_range.inc

.control
set wr_singlescale
set wr_vecnames
save v(vdd) v(en) v(osc)
tran 5n 400u
wrdata startup.txt v(vdd) v(en) v(osc)
.endc
.end
