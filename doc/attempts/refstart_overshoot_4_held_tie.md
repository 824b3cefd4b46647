# Start-up overshoot, attempt 4: a held diode tie in place of the kick

Row: refstart_overshoot (peak of the reference's output current over its final value, at most 2).

## What was changed in cw_iref

The kick was replaced by a tie from pb through a diode-connected W/L 1/1 NMOS to b, behind switches on S and en,
held until a W/L 0.42/4 copy of the mirror current had charged K. The diode stops the tie pulling pb once pb is
within a threshold of b, so holding it cannot drive the mirror far past its final current. pc was tied to pb
(version a), or to b with an NMOS from pc to pb gated by b to lift a starved cascode bias (version b), or to pb
through a PMOS gated by K (version c).

## Runs

`signoff sim signoff/cedwake.toml refstart` at tt, ss_cold and ff_hot, and the crossing ff_cold_hv.

| version | tt | ss_cold | ff_hot | ff_cold_hv |
|---|---|---|---|---|
| a, peak after en | 1.26 | 1.50 | 1.31 | 1.23 |
| a, after the ramp | settled at 1.4 nA | 1.1 nA | 2.6 nA | 1.4 nA |
| b, peak after en | 1.20 | 44 | 1.24 | 1.23 |
| b, peak after the ramp | 3.2 | 5.7 | 1.4 | 4.1 |
| c, peak after en | 1.23 | 15 | 1.31 | 1.24 |
| c, peak after the ramp | 300 | no start | 192 | 497 |

## Cause

From en the held tie starts the loop gently but slowly (the tie held for 11 to 75 us). After a 1 ms supply
ramp the copy carries current while the supply is still below about 1.4 V and ends the tie early; the loop is
then left with pb near a, b at vdd and pc about 0.6 V below vdd, where the cascodes pass a few nanoamps and M1's
gate decays. At ss_cold the NMOS tie from pc moves pc too slowly, and releasing it makes the peak.

## What was kept

The same held tie placed beside the kick, which still ended on M1's gate, kept the loop from falling back after
the kick: the peak after en was 1.80, 2.16 and 3.31 at tt, ss_cold and ff_hot, and the reference settled within
12 us. That design was replaced by the one in "A start with no kick" in the design notes, which meets the row.
