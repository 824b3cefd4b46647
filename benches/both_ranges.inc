* cedwake enabled at 5 us, high range first, low range from 150 us

.include ../spice/cedwake.spice

vdd vdd 0 {vdd}
ven en_drive 0 pwl(0 0 5u 0 5.01u {vdd})
ren en_drive en 10k
vrange range_drive 0 pwl(0 0 150u 0 150.01u {vdd})
rrange range_drive range 10k

.include trim_nominal.inc
xdut vdd 0 en range osc trim0 trim1 trim2 trim3 trim4 trim5 cedwake
cload osc 0 20f
