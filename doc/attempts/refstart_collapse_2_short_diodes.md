# Restart after a collapse, attempt 2: both guard diodes short

Row: refstart_collapse (restart of the reference after a forced 2 us collapse, at most 200 us).

## What was changed in cw_iref

Both diodes of the collapse guard (Xst1 and Xst2) went from W/L 1/4 to W/L 1/1, four times the current for the
same voltage. Everything else was as in attempt 1.

## Runs

The same deck and corners as attempt 1.

| guard | tt | ss_cold | ff_hot | guard current at ff_hot |
|---|---|---|---|---|
| W/L 1/1 and 1/1 | 79.5 us | 362.5 us | 19.3 us | 3.65 pA |

## Cause

The restart at ss_cold shortens by a fifth, while the guard's current in the running loop at ff_hot rises to
3.65 pA, close to its 5 pA limit. The guard still stalls once pb - b nears two thresholds, so the remaining
restart is set by M2's slow discharge of pb, as in attempt 1.
