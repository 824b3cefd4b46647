* cedwake trim: the copy ratio of every trim code at DC, one mismatch sample
*
* The reference starts from en at 5 us; from 120 us the trim inputs count through the 64 codes, one every 4 us,
* each bit a square wave of twice the period of the bit below. The mirror's output current flows into vc0,
* held at 0.3 V, mid-ramp.

vdd vdd 0 {vdd}
ven en_drive 0 pwl(0 0 5u 0 5.01u {vdd})
ren en_drive en 10k

* Phase 0 steered, both outputs held mid-ramp
rs0n 0 s0n 10k
rs1n vdd s1n 10k
vout vc0 0 0.3
vout1 vc1 0 0.3

* Trim inputs through 10 kohm: bit k high from 120 us + 2^k * 4 us, for 2^k * 4 us, every 2^(k+1) * 4 us
vtrim0 trim0_drive 0 pulse(0 {vdd} 124u 10n 10n 3.99u 8u)
vtrim1 trim1_drive 0 pulse(0 {vdd} 128u 10n 10n 7.99u 16u)
vtrim2 trim2_drive 0 pulse(0 {vdd} 136u 10n 10n 15.99u 32u)
vtrim3 trim3_drive 0 pulse(0 {vdd} 152u 10n 10n 31.99u 64u)
vtrim4 trim4_drive 0 pulse(0 {vdd} 184u 10n 10n 63.99u 128u)
vtrim5 trim5_drive 0 pulse(0 {vdd} 248u 10n 10n 127.99u 256u)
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
save v(vdd) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5) i(vout)
tran 5n 376u
wrdata trimgap.txt v(vdd) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5) i(vout)
.endc
.end
