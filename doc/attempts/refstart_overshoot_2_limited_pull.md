# Start-up overshoot, attempt 2: a current-limited pull on pb

Row: refstart_overshoot (peak of the reference's output current over its final value, at most 2).

## What was changed in cw_iref

The kick's pull on pb went to vss instead of b, through a chain of W/L 1/20 devices with their gates on S, so that
its current is bounded and pb's charge does not pass through M2 into a. S was emptied by the 1/40 copy of
attempt 1, and pc was still pulled to vss. Two lengths were run: five devices in series (L 100 in all) and
fifteen (L 300).

## Runs

`signoff sim signoff/cedwake.toml refstart` at tt, ss_cold and ff_hot, and the crossing ff_cold_hv.

| chain | tt | ss_cold | ff_hot | ff_cold_hv |
|---|---|---|---|---|
| five, peak after en | 158 | 41 | 204 | 298 |
| five, peak after the ramp | 13 | 2.2 | 21 | 2.0 |
| fifteen, peak after en | 105 | 20 | 204 | 207 |
| fifteen, after the ramp | 672, settled 21 nA | no start | 761 | 597 |

With the pull to vss through a single W/L 1/1 or 1/4 device and the kick ended on M1's gate, the peak after en
was 341 to 2045.

## Cause

While the pull is on, the mirror carries the pull's current on top of the loop's, so the peak follows the pull.
A chain of long devices with its gates near vdd still passes 0.3 to 3 uA over the corners: no device without
the reference bounds a current to tens of nanoamps. The slower pull only delays the loop's own regenerative
start, which then happens with the pull still on.
