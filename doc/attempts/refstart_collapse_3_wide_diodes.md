# Restart after a collapse, attempt 3: wide, short guard diodes

Row: refstart_collapse (restart of the reference after a forced 2 us collapse, at most 200 us).

## What was changed in cw_iref

Both diodes of the collapse guard went to W/L 4/1, sixteen times the W/L of the unchanged guard. Everything else
was as in attempt 1.

## Runs

The same deck and corners as attempt 1.

| guard | tt | ss_cold | ff_hot | guard current at ff_hot |
|---|---|---|---|---|
| W/L 4/1 and 4/1 | 66.5 us | 277.6 us | 13.5 us | 22.5 pA |

## Cause

Sixteen times the guard's strength takes only 40% off the restart at ss_cold, and the guard then carries 22.5 pA in
the running loop at ff_hot, four and a half times its limit. A guard that conducts on the voltage between pb and b cannot
meet both: the running loop holds 0.59 V across it at ff_hot, while at ss_cold the collapsed loop leaves
1.1 to 0.9 V across it 50 to 200 us after the collapse, and every device is much weaker there. A restart within
200 us needs a detector that tells a collapsed loop from a running one by its currents, as J and J1 do at the
start, together with a pull that exists while every current of the loop is zero. That was not tried. The guard
was left at W/L 1/4 and 1/4.
