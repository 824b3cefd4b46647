* cedwake frequency against temperature, both ranges

.include both_ranges.inc

.control
set wr_singlescale
set wr_vecnames
save v(vdd) v(en) v(range) v(osc)
foreach temperature 0 14 25 42 56 70
  option temp=$temperature
  tran 5n 700u
  wrdata drift_{$temperature}.txt v(vdd) v(en) v(range) v(osc)
  destroy all
end
.endc
.end
