# Start-up overshoot, attempt 1: end the kick on a copy of the mirror current

Row: refstart_overshoot (peak of the reference's output current over its final value, at most 2).

## What was changed in cw_iref

The kick node S was emptied by an NMOS whose gate is K, in place of the W/L 10/1 device on M1's gate a. K is
charged by a copy of the mirror current, gate pb, through a cascode on pc, and cleared by enb in power-down. The
kick devices (pc to vss, pb toward b, each W/L 1/1 behind an en switch) and the collapse guard were kept.

| version | copy and cascode | S's discharge device | K's clear |
|---|---|---|---|
| a | W/L 1/1.5 each, 1/40 of the mirror | W/L 2/1 on K | W/L 1/1 |
| b | W/L 4/1.5 each, 1/10 of the mirror | W/L 1/0.15 on K | W/L 0.42/1 |

Both versions also had an NMOS from pc to pb with its gate on b, to lift a starved cascode bias.

## Runs

`signoff sim signoff/cedwake.toml refstart` at tt, ss_cold and ff_hot, and
`signoff sim crossings/crossings.toml refstart` at ff_cold_hv, with v(xiref.a), v(xiref.s), v(pc), v(pb),
v(xiref.b) and v(xiref.k) written beside the output current.

| version | tt | ss_cold | ff_hot | ff_cold_hv |
|---|---|---|---|---|
| a, peak over final after en | 164 | 32 | 245 | 312 |
| b, peak over final after en | 124 | 23 | 179 | 221 |
| a, after the 1 ms ramp | 1.32 | 1.30 | 1.34 | 1.36 |

## Cause

K takes 70 to 200 ns to reach the threshold of S's discharge device, because the copy's current is a few
nanoamps until the loop has started. All that time the pull from pb into b holds b up against M1, so M2 keeps
drawing pb down and the loop regenerates to microamps before the kick ends. M1's gate a, which ended the kick
before, follows the loop within about 20 ns because the kick's charge reaches it through M2.

A third version with two copies, a fast one ending the kick and a slow one ending a held tie (attempt 4), started
from en (2.5 to 7.0 times) but left the 1 ms ramp case below 7 nA at every corner: the copy's current flows as soon as
pb falls, while the supply is still below 1 V, and the kick ended before the loop could hold its cascode bias.
