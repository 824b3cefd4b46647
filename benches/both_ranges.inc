* cedwake enabled at 5 us, high range first, low range from 150 us

.include ../spice/cedwake.spice

vdd vdd 0 {vdd}
ven en_drive 0 pwl(0 0 5u 0 5.01u {vdd})
ren en_drive en 10k
vrange range_drive 0 pwl(0 0 150u 0 150.01u {vdd})
rrange range_drive range 10k

xdut vdd 0 en range osc cedwake
cload osc 0 20f
