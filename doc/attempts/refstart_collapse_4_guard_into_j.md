# Restart after a collapse, attempt 4: the guard's current re-arms J

Row: refstart_collapse (restart of the reference after a forced 2 us collapse, at most 200 us).

## What was changed in cw_iref

The guard's diodes were left at W/L 1/4, and a PMOS was added from the node between them (st1) to J, with its
gate on b and its body on st1. While pb - b is large it should pass part of the guard's current into J, so that
J rises and the tie restarts the loop as it does after en; in the running loop st1 sits only one diode above b,
so it is off. J's capacitor was 4 x 4 um at the time.

## Runs

The deck of attempt 1 at ss_cold only.

| PMOS | second diode | restart | J 400 us after the collapse |
|---|---|---|---|
| W/L 1/1 | W/L 1/4 | 471.1 us | 0.05 V |
| W/L 4/0.5 | W/L 1/4 | 473.0 us | 0.11 V |
| W/L 4/0.5 | W/L 1/8 | 496.3 us | 0.17 V |

## Cause

The second diode holds st1 one nMOS threshold above b, which at ss_cold is below the PMOS's threshold, so the PMOS
passes tens of picoamps at most and J never reaches the tie switch's threshold. Moving the PMOS's source to pb
would turn it on in the running loop at ff_hot, where pb - b is 0.59 V. Runs at tt and ff_hot were not made.
