# Start-up overshoot, attempt 3: a capacitor on b

Row: refstart_overshoot (peak of the reference's output current over its final value, at most 2).

## What was changed in cw_iref

An ideal capacitor from b to vss (1 pF, then 0.5 and 0.3 pF), to slow M2's gate so that the charge of pb does not
rush through M2 into a. The kick of attempt 1 was kept, ended by its copy, with the pull from pb toward b either
W/L 0.42/20 or W/L 1/1.

## Runs

`signoff sim signoff/cedwake.toml refstart` at tt, ss_cold and ff_hot, and the crossing ff_cold_hv.

| capacitor, pull | tt | ss_cold | ff_hot | ff_cold_hv |
|---|---|---|---|---|
| 1 pF, 0.42/20, peak after en | 10.9 | no operating point | 18.6 | 21.1 |
| 1 pF, 1/1, peak after en | 176 | 34 | 555 | 417 |
| 0.5 pF, 1/1, peak after en | 51 | 4.9 | 222 | 126 |
| 0.3 pF, 1/1, peak after en | 73 | 5.9 | 233 | 164 |
| 0.5 pF, 1/1, faster copy, peak after the ramp | 115 | 25 | 424 | 189 |

The same capacitor of 2 pF placed on a instead made the loop relax in bursts and never settle.

## Cause

With the capacitor, a no longer overshoots its final value, but pb now shares its charge with b through the
pull and lands 0.3 to 0.4 V below its final level at ff_hot, which drives the mirror to microamps until the copy
ends the kick. The slower b also lets the supply-ramp start overshoot. The kit's nfet at W 0.42 and L 20 gave no
operating point at ss_cold.
