* cedwake frequency against supply, both ranges

.include ../spice/cedwake.spice

* High range first, low range from 150 us
vdd vdd 0 {vdd}
ven en_drive 0 pwl(0 0 5u 0 5.01u {vdd})
ren en_drive en 10k
vrange range_drive 0 pwl(0 0 150u 0 150.01u {vdd})
rrange range_drive range 10k

xdut vdd 0 en range osc cedwake
cload osc 0 20f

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
