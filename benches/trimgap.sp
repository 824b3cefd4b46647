* cedwake trim: the copy ratio of every trim code at DC, one mismatch sample
*
* A DC sweep of a source that holds the code as a voltage, 0 to 63; each trim input is its bit of the code times
* vdd, through 10 kohm. en is held high, phase 0 steered, and the mirror's output current flows into vc0, held at
* 0.3 V, mid-ramp. Each point starts from the last one's solution, the first from the operating point, which
* must find the running reference: a code without current fails the measurement.

vdd vdd 0 {vdd}
ven en_drive 0 {vdd}
ren en_drive en 10k

* Phase 0 steered, both outputs held mid-ramp
rs0n 0 s0n 10k
rs1n vdd s1n 10k
vout vc0 0 0.3
vout1 vc1 0 0.3

* The code as a voltage; bit(code, 2^k) is its bit k, with a margin against rounding of the sweep value
.func bit(code, weight) = floor(code / weight + 1e-3) - 2 * floor(code / (2 * weight) + 1e-3)
vcode code 0 0
btrim0 trim0_drive 0 v = {vdd} * bit(v(code), 1)
btrim1 trim1_drive 0 v = {vdd} * bit(v(code), 2)
btrim2 trim2_drive 0 v = {vdd} * bit(v(code), 4)
btrim3 trim3_drive 0 v = {vdd} * bit(v(code), 8)
btrim4 trim4_drive 0 v = {vdd} * bit(v(code), 16)
btrim5 trim5_drive 0 v = {vdd} * bit(v(code), 32)
rtrim0 trim0_drive trim0 10k
rtrim1 trim1_drive trim1 10k
rtrim2 trim2_drive trim2 10k
rtrim3 trim3_drive trim3 10k
rtrim4 trim4_drive trim4 10k
rtrim5 trim5_drive trim5 10k

xiref vdd 0 en pb pc cw_iref
xmirror vdd 0 pb pc s0n s1n vc0 vc1 trim0 trim1 trim2 trim3 trim4 trim5 cw_mirror
cw_en en 0 5f
cw_pb pb 0 5f
cw_pc pc 0 5f

.control
set wr_singlescale
set wr_vecnames
dc vcode 0 63 1
wrdata trimgap.txt v(vdd) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5) i(vout)
.endc
.end
