# Stop with osc held high

Case: the qualifier bench holds osc high with the gate open for one period, drops en_req and waits one more
period for en to fall (printed as late_stops_osc_held_high, one count a corner). A stopped oscillator can only
be told from a running one by time, and the qualifier has no clock but osc.

## Design kept: close on the falling edge, or at once while osc is low

The gate's clear is por_n AND (en_req OR osc). With osc held high, en stays high until osc falls or por_n goes
low, so the case counts 1 at tt, ss_cold and ff_hot. Every other stop case of the bench passes, and the system
bench gives no bad pulse at the three corners.

## Attempt 1: close at once on the request

The gate's clear was por_n AND en_req, so a request closes the gate whatever osc does. Run with
`iverilog -g2012 tb/cedwake_qual_tb.sv rtl/cedwake_qual.sv model/cedwake_osc.sv` on the changed RTL:

| corner | stop with osc held high | clk_out pulse at a stop 1/20 of a period after a rise |
|---|---|---|
| tt | en falls at once | 354 ns, half a period is 3539 ns |
| ss_cold | en falls at once | 429 ns, half a period is 4291 ns |
| ff_hot | en falls at once | 288 ns, half a period is 2879 ns |

The held case passes and the running case cuts the pulse (finding 23 again), and a stop taken back before the
falling edge stops the clock as well. Rejected.

## Attempt 2: a timeout from a chain of standard cells (analysis, not simulated)

A timeout that closes the gate while osc stays high must be longer than the longest high phase and shorter
than one period at every corner. In the high range that is 4.3 us (ss_cold) to 5.2 us (the ff_hot period), a
window of 1.2 to 1. The delay of a sky130hd cell moves by more than 2 to 1 between the ss and ff Liberty files,
and a chain of 1 ns cells would need thousands of them. The low range needs a second timeout eight times longer.
Not built.

## Left

A time base that does not depend on osc would have to come from the macro, whose ports are vdd, vss, en, range
and osc. The case stays in the bench, counted apart from the failures, and signoff/pending lists it.
