* cedwake start-up from enable
* The step is capped at 10 ns, where the settling time, edges, clean cycles and frequency agreed with a 5 ns run
* at every corner; at 20 ns the frequency moved by up to 5.6 times its tolerance (design notes, "CI time").

.include high_range.inc

.control
set wr_singlescale
set wr_vecnames
save v(vdd) v(en) v(osc)
tran 10n 400u
wrdata startup.txt v(vdd) v(en) v(osc)
.endc
.end
