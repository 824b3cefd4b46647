* cedwake frequency against supply, both ranges

.include both_ranges.inc

.control
set wr_singlescale
set wr_vecnames
foreach supply 1.6 1.7 1.8 1.9 2.0
  alterparam vdd=$supply
  reset
  save v(vdd) v(en) v(range) v(osc)
  tran 5n 700u
  wrdata supply_{$supply}.txt v(vdd) v(en) v(range) v(osc)
  destroy all
end
.endc
.end
