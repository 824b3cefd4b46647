* cedwake high-range frequency, one mismatch sample
* The step is capped at 10 ns, where the high-range frequency agreed with a 5 ns run within 0.2% at tt, the
* only corner of the mismatch row; at 20 ns it did not (design notes, "CI time").

.include high_range.inc

.control
set wr_singlescale
set wr_vecnames
save v(vdd) v(en) v(osc)
tran 10n 160u
wrdata mc.txt v(vdd) v(en) v(osc)
.endc
.end
