# Restart after a collapse, attempt 1: a shorter second diode in the collapse guard

Row: refstart_collapse (restart of the reference after a forced 2 us collapse, at most 200 us).

## What was changed in cw_iref

The second diode of the collapse guard (Xst2) went from W/L 1/4 to W/L 1/1. The first diode (Xst1, W/L 1/4)
and the en switch (Xste) were kept. The start-up comparison copies and replicas had their final sizes (copies
W/L 1/4.5, replicas W/L 1/4), and J's capacitor was 4 x 4 um (3 x 3 um in the final cell).

## Runs

A deck outside the repository with the refstart bench's circuit and forced collapse (a and b held at vss and pb
at vdd for 2 us from 150 us, en high since 5 us) and the kit's corner headers, run at tt, ss_cold and ff_hot.
The restart is timed as refstart.collapse_us is, and the guard's current is that of Xste just before the
collapse.

| guard | tt | ss_cold | ff_hot | guard current at ff_hot |
|---|---|---|---|---|
| W/L 1/4 and 1/4 (unchanged) | 91.3 us | 469.1 us | 25.1 us | 1.05 pA |
| W/L 1/4 and 1/1 | 85.5 us | 413.4 us | 22.2 us | 1.98 pA |

## Cause

ss_cold stays far past 200 us. After the collapse, a sits near vss on the resistor, so M2 discharges pb's
capacitance (about 1 pF) with about 1 nA, and the guard's current into b falls from tens of nanoamps to tens
of picoamps within 100 us as pb - b nears two thresholds. A quarter more current in one of the two diodes moves
that point by only a few tens of millivolts.
