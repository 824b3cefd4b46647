# cedwake

cedwake is a nanowatt wake-up clock for the always-on domain of an Ethernet PHY in low-power idle. It is a
relaxation oscillator on SKY130 in which two CMOS-thyristor decision elements take the place of comparators. A
threshold-referenced current charges one of two capacitors while the other is held at ground, and when the charging
node reaches the NMOS threshold, that phase's thyristor fires and a transistor RS latch hands the current to the
other phase. The clock has two ranges, 140 kHz and 17.5 kHz, draws under 1 uW from 1.6 to 2.0 V over 0 to 70 C,
and settles within 200 us of enable. Six static trim inputs switch groups of unit devices in the charge mirror, so
that a code found once at test, at 25 C and 1.8 V, sets the absolute frequency; the nominal code is the untrimmed
macro. Every block is a hand-written SPICE subcircuit on the kit's nfet_01v8,
pfet_01v8, cap_mim_m3_1 and res_high_po, and the core (thyristors, resets and capacitor array) is also drawn, by a
klayout.db script, and simulated from its extraction. A SystemVerilog qualifier, cedwake_qual, holds the clock
output low until 16 clean cycles have passed, changes range only while the output is gated and drives the
macro's en from the system's request, so that a stop waits for the gate to close on a falling osc edge, and a real-number
SystemVerilog model of the macro stands in for the transistors in logic simulation. The datasheet is
[doc/datasheet.md](doc/datasheet.md).

```
 en ───┬──────────────────┬───────────────────────┐
       │                  │                       │
 ┌─────┼── cedwake (analog macro, vdd and vss) ───┼─────────────────────────────┐
 │  cw_iref ─pb,pc─► cw_mirror ─vc0,vc1─► cw_core (drawn) ◄─────── range ◄──────┼── range
 │  Vgs/R source     trimmed copy,        thyristors T0 and T1, resets,         │
 │  start-up branch  45 to 89 of 64 units C0 and C1 with range capacitors       │
 │                   steering switches ◄────────────────────────── trim[5:0] ◄──┼── trim[5:0]
 │                         ▲ s0n,s1n         │ d0,d1        ▲ r0,r0n,r1,r1n     │
 │                         └──────────── cw_ctl ────────────┘                   │
 │                        NOR latch, phase drivers, output buffer ──────────────┼── osc
 └──────────────────────────────────────────────────────────────────────────────┘
 osc, en_req, por_n ──► cedwake_qual (SystemVerilog on sky130hd cells) ──► clk_out, ready
 range_req ──► cedwake_qual ──► en, range (to the macro)
```

## Results

The figures below come from `signoff run signoff/cedwake.toml` and `signoff run signoff/cw_core.toml`, run by
`make test` on a clean clone of 63a56b6 (notes on CI). cw_core gave SIGNOFF PASS. cedwake gave SIGNOFF OPEN, so it is not signed off: every
row is met at every corner but one, refstart_collapse, the reference's restart after a forced collapse, which
takes 469 us at ss_cold against 200 us and stands in signoff/pending with four recorded attempts. The pending list
also holds items that no row judges and that are not met: a stop with osc held high in the qualifier's own
testbench, where en waits for osc to fall; the IP's total standby at ff_hot, which is over 5 nA until the
qualifier's rail is switched off; the start-up copies' current at one crossing; and the spec phase's CPU and
slowramp's run time against the CI budgets. `make datasheet` writes this table and the datasheet
from the same two reports, so the two agree figure for figure. In every bench of the macro's configuration,
cw_core is the netlist that Magic extracts from the drawn core (capacitance only), built from `layout/cw_core.py`
in the same run, and cw_iref, cw_mirror and cw_ctl are their SPICE netlists with junction areas and estimated wire
loads. The source column says "extracted core" for these runs. refstart and trimgap hold no core, so their
source is the schematic. The trim rows come from the trim bench at each corner's process and passives, which
picks the code at 25 C and 1.8 V and then runs both ranges at the corner's own supply and temperature, and from
the trimgap bench's 30 mismatch samples at tt. The model row compares the real-number model with the whole circuit on the extracted core. The
qualifier's rows come from its RTL around the model in Icarus and from the stock flow's routed netlist, and each
runs once. The system rows run the whole circuit on the extracted core with the qualifier's RTL in the loop.

<!-- The results table is written by scripts/datasheet.py (make datasheet). Do not edit it by hand. -->
| figure | run | source | tt (1.8 V, 25 C) | ss_cold (1.6 V, 0 C) | ff_hot (2.0 V, 70 C) | limit | status |
|---|---|---|---|---|---|---|---|
| start-up, enable to within 5% of settled, high range | startup, signoff/cedwake.toml | extracted core | 30.71 us | 40.82 us | 10.46 us | at most 200 us | met |
| clean cycles after start-up | startup, signoff/cedwake.toml | extracted core | 51 | 41 | 66 | at least 16 | met |
| settled frequency after start-up, high range | startup, signoff/cedwake.toml | extracted core | 141.3 kHz | 116.4 kHz | 173.8 kHz | 70 to 280 kHz | met |
| frequency, high range | freq, signoff/cedwake.toml | extracted core | 141.3 kHz | 116.4 kHz | 173.8 kHz | 110 to 180 kHz (stretch) | met (stretch) |
| frequency, low range | freq, signoff/cedwake.toml | extracted core | 17.19 kHz | 13.64 kHz | 23.23 kHz | none (17.5 nominal) | no row |
| range ratio, high over low frequency | freq, signoff/cedwake.toml | extracted core | 8.217 | 8.536 | 7.482 | 6.8 to 9.2 | met |
| supply power, high range | power, signoff/cedwake.toml | extracted core | 0.402 uW | (tt only) | (tt only) | at most 1 uW at tt | met |
| power-down current, en low | powerdown, signoff/cedwake.toml | extracted core | 0.2332 nA | 0.1863 nA | 0.3761 nA | at most 5 nA | met |
| drift from 0 to 70 C, high range | drift, signoff/cedwake.toml | extracted core | 4.69 % | (tt only) | (tt only) | at most 12 % at tt | met |
| drift from 0 to 70 C, low range | drift, signoff/cedwake.toml | extracted core | 5.808 % | (tt only) | (tt only) | at most 12 % at tt | met |
| change from 1.6 to 2.0 V, high range | supply, signoff/cedwake.toml | extracted core | 0.3703 % | (tt only) | (tt only) | at most 3 % at tt | met |
| change from 1.6 to 2.0 V, low range | supply, signoff/cedwake.toml | extracted core | 1.315 % | (tt only) | (tt only) | at most 3 % at tt | met |
| mismatch sigma over mean, high range, 30 samples | mc, signoff/cedwake.toml | extracted core | 0.01508 | (tt only) | (tt only) | at most 0.05 at tt | met |
| reference start-up | refstart, signoff/cedwake.toml | schematic | 29.08 us | 47.88 us | 9.861 us | at most 100 us | met |
| peak of the reference current at start-up, over its final value | refstart, signoff/cedwake.toml | schematic | 1.095 | 1.133 | 1.027 | at most 2 | met |
| reference restart after a forced 2 us collapse | refstart, signoff/cedwake.toml | schematic | 91.29 us | 469.1 us | 25.07 us | at most 200 us | not met, pending |
| current of the start-up comparison copies, reference settled | refstart, signoff/cedwake.toml | schematic | 0.8094 nA | 0.8156 nA | 0.7632 nA | at most 1 nA | met |
| clean cycles after a 1 ms supply ramp with en tied high | powerup, signoff/cedwake.toml | extracted core | 41 | 34 | 51 | at least 16 | met |
| osc edges before settling | startup, signoff/cedwake.toml | extracted core | 2 | 1 | 1 | at most 2 | met |
| hand-over margin, Q past 90% of the supply to the fired d's peak, both ranges | handover, signoff/cedwake.toml | extracted core | 3.219 ns | 5.365 ns | 2.211 ns | at least 1 ns | met |
| hand-over margin of the first hand-over each way in each range after enable | handover_first, signoff/cedwake.toml | extracted core | 3.219 ns | 5.373 ns | 2.211 ns | at least 1 ns | met |
| clean cycles in a 2 ms low-range run from enable | lowrun, signoff/cedwake.toml | extracted core | 33 | 26 | 45 | at least 16 | met |
| clean cycles after a 3 ms supply ramp with en tied high | slowramp, signoff/cedwake.toml | extracted core | 41 | 34 | 52 | at least 16 | met |
| trimmed error from the target at 25 C and 1.8 V, high range | trim, signoff/cedwake.toml | extracted core | 0.3941 % | 0.1447 % | 0.4947 % | at most 1.2 % | met |
| trimmed error from 140 kHz at the corner's own supply and temperature, high range | trim, signoff/cedwake.toml | extracted core | 0.9033 % | 1.988 % | 1.676 % | at most 4 % | met |
| trimmed error from 17.5 kHz at the corner's own supply and temperature, low range | trim, signoff/cedwake.toml | extracted core | 1.758 % | 4.487 % | 6.097 % | at most 7 % | met |
| largest gap between reachable copy ratios, 30 mismatch samples | trimgap, signoff/cedwake.toml | schematic | 1.949 % | (tt only) | (tt only) | at most 2.4 % at tt | met |
| largest rise of the copy ratio from one code to the next, 30 mismatch samples | trimgap, signoff/cedwake.toml | schematic | 1.949 % | (tt only) | (tt only) | at most 3 % at tt | met |
| model period error against the transistors | model, signoff/cedwake.toml | model | 1.387 % | 0.9923 % | 2.282 % | at most 3 % | met |
| model period error, worst of trim codes 0, 26 and 63 | model, signoff/cedwake.toml | model | 1.434 % | 1.009 % | 2.392 % | at most 3 % | met |
| failed checks of the qualifier bench | qual, signoff/cedwake.toml | RTL around the model | 0 | (run once) | (run once) | at most 0 | met |
| unknown qualifier outputs after reset | qual, signoff/cedwake.toml | RTL around the model | 0 | (run once) | (run once) | at most 0 | met |
| routing violations of the qualifier | flow, signoff/cedwake.toml | routed qualifier | 0 | (run once) | (run once) | at most 0 | met |
| qualifier setup slack, slow and fast corners | flow, signoff/cedwake.toml | routed qualifier | 1197 ns | (run once) | (run once) | at least 0 ns | met |
| qualifier hold slack, slow and fast corners | flow, signoff/cedwake.toml | routed qualifier | 0.1751 ns | (run once) | (run once) | at least 0 ns | met |
| settled osc cycles before the first clk_out pulse, with cedwake_qual in the loop | system, signoff/cedwake.toml | extracted core with the qualifier's RTL | 17 | 21 | 21 | at least 16 | met |
| bad clk_out pulses or periods, with cedwake_qual in the loop | system, signoff/cedwake.toml | extracted core with the qualifier's RTL | 0 | 0 | 0 | at most 0 | met |
| stop request under an osc pulse to en falling, in settled periods, with cedwake_qual in the loop | system, signoff/cedwake.toml | extracted core with the qualifier's RTL | 0.4562 | 0.4635 | 0.4458 | at most 1 | met |
| share of the charge-current noise from the poly resistors, at 1 kHz | noise, signoff/cedwake.toml | extracted core | 0.09946 | 0.09321 | 0.1107 | at least 0.001 | met |
| largest rise of the copy ratio from one trim code to the next, in percent of the nominal code's, at DC at tt without mismatch: the design's own step of one unit in 64 (1.56%), to which the sampled trim_step row adds mismatch; one run, at which the faults of the trim switches aim | trimgap, signoff/cedwake.toml | schematic | 1.559 % | (tt only) | (tt only) | at most 3 % at tt | met |
| decision level Vtrig + dV of the drawn core, high-range slew | decision, signoff/cw_core.toml | extracted core | 495.1 mV | 539.6 mV | 421.8 mV | 390 to 570 mV | met |
| area of the drawn core | lvs, signoff/cw_core.toml | layout | 8914 um2 | (one layout) | (one layout) | none | no row |
<!-- End of the results table. -->

The supply current of the power bench at tt in the same run (extracted core) splits as follows: cw_iref 101 nA, cw_mirror 47 nA, cw_core 18 nA and
cw_ctl 57 nA. The startup bench (extracted core) counts two osc edges before settling at tt, the row's limit, and one at
ss_cold and ff_hot: the first periods run while the reference makes its final approach, which the trim
mirror's larger gate area on pb has slowed (settled 30 us after en at tt against 14 us before). The model bench's
whole-circuit runs start from en at codes 0, 26 and 63 and print their start-up as well (extracted core, 5 ns
step): at tt they settle in 35.5, 30.7 and 32.5 us with 2, 2 and 3 edges before settling, at ss_cold in 44.2, 40.8
and 51.3 us with 1, 1 and 3, and at ff_hot in 11.3, 10.5 and 9.7 us with one edge each. A part trimmed to the
highest code therefore settles well within 200 us, but at tt and ss_cold it gives three edges before settling,
one more than the settle_edges row allows at the nominal code and still fewer than the four edges that
cedwake_qual discards; no row judges the end codes' edges. The refstart bench
(schematic) also prints the saturation margin (Vds less Vdsat) of M2 and of the mirror devices, which at ss_cold
are 297 mV for M2 and 115 mV for the mirror devices.

The drawn core passes the kit's KLayout deck and Magic's full rules with no error, and LVS matches it to
`spice/cw_core.spice`. Its area is 8914 um2 (signoff's LVS figure). The extraction
(`signoff extract signoff/cw_core.toml cw_core`) adds about 27 fF on vc0 and vc1, 5.5 fF on x0 and x1,
and about 150 fF on each range plate, of which 61 fF is between the two plates.

The crossings of process, passives, supply and temperature, ff at 0 C at 1.6 V and 2.0 V among them, are run by
`make crossings`, outside CI, and recorded in `doc/crossings.md` (schematic for refstart, extracted core for the
rest). The crossings of supply and temperature take typical resistors and capacitors; only the two passive
crossings take others. The untrimmed high-range frequency leaves the stretch window at those two (106 and 193 kHz),
and it is also above 180 kHz with fast devices and low passives (the pairing of the ff_hot corner) at 0 C, at 1.6 V
and at 2.0 V, a pairing that no crossing takes. The trim search runs at every crossing too: the chosen code lands
within 0.59% of the target at 25 C and 1.8 V, and the trimmed high range is within 3.2% of 140 kHz and the low
range within 5.3% of 17.5 kHz at the crossings' own supply and temperature. The hand-over margin is at least
2.00 ns (ff at 0 C and 2.0 V), the reference settles within 42 us with an overshoot of 1.02 to 1.13, and every row
of the crossing configuration but the stretch row holds at every crossing (SIGNOFF PASS, each bench at its
committed step; the run took 15.5 minutes on 8 cores). The refstart bench also prints two figures that no crossing
row judges: the restart after a forced collapse takes 215 to 407 us at the three crossings at 1.6 V with ss or ff
at 0 C (ss_cold_lv, ss_passives_low, ff_cold_lv) and 31 to 116 us at the others, and the start-up copies draw
1.12 nA at ss_passives_low, above their 1 nA budget, and 0.55 to 0.95 nA at the others; both stand in
signoff/pending.

The reference starts without a kick. In power-down its cascode gate sits at vss and its mirror gate at vdd, so
en moves no large gate; a diode tie into b starts the loop, and both the tie and the hold of the cascode gate end
on the loop's own branch currents, with a 0.6 pF capacitor on b pacing the regeneration. The reference's output
current peaks at 1.10 (tt), 1.13 (ss_cold) and 1.03 (ff_hot) times its final value, against a limit of 2, and
settles within 9.9 to 47.9 us (the refstart bench, schematic). The start-up comparison copies then draw 0.76 to
0.82 nA together, below the start-up circuit's 1 nA budget (row refstart_copies). After a forced 2 us collapse
with en high the loop restarts within 91 us at tt and 25 us at ff_hot, but only after 469 us at ss_cold, against
200 us: the refstart_collapse row is not met and stands in signoff/pending with four recorded attempts at a
stronger collapse guard (doc/attempts).

The datasheet also gives the standby current of the macro and the qualifier side by side, the qualifier's from
its routed netlist in ngspice at each corner's own supply and temperature (flow bench). At ff_hot the
qualifier draws about 26 nA, so the IP's total there is over the macro's own 5 nA power-down limit. It also gives a period jitter
estimate from the noise bench of the same run (extracted core): high range 6.0 to 6.4 ns rms and low range 25 to
30 ns rms over the three corners. It is an estimate from .noise, not a simulation of the running oscillator.

## Drawn core

![cw_core layout](doc/cw_core_layout.png)

The capacitor array sits above the transistors. Every MIM unit is 6.7 um square on one met3 sheet, which is the
bottom plate of every unit and is tied to vss. A ring of dummy units surrounds the 8 by 9 active block, and four
more dummies fill its corners. The three fixed units of each phase share the middle row and one centroid, and each
phase reaches them with one met4 bus in the lane beside that row. The 31 range units of each phase are
interleaved so that the two sets share one centroid, and they are collected by met5 buses, two a column. The
script prints the centroids and the row and column counts, and it stops where a rule is broken.

The two thyristors, their resets, inverters and range switches are mirror images about the array's vertical axis.
The NMOS sit in a p-tap ring with the vss rail, and the PMOS in an n-well with an n-tap ring and the vdd rail.
Every port is labelled on metal in the top cell. `layout/plot_layout.py` renders the picture above from the GDS.

## Getting started

The machine must have `signoff`, ngspice, Magic, netgen, KLayout with its Python module (`$PYTHON_EXE`), Icarus
Verilog 13 (iverilog and vvp; ngspice's d_cosim loads Icarus 13's runtime, and `.ci/run` puts the first Icarus 13
on PATH first and stops if there is none), Yosys, OpenROAD with the stock OpenROAD-flow-scripts in `$FLOW_HOME`, and the SKY130
kit under `$PDK_ROOT`. `signoff` is the project's sign-off tool and a tool the project needs. Its last line
is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the
pending list.

To draw the core and run the whole circuit at typical (start-up, both ranges and power):

```
make
```

To install the test tools and run the tests (the measurement tests, the layout, then `signoff run` on each
configuration in `signoff/`, then the pending list):

```
make test
```

While you design, `make bench BENCH=freq CORNER=ss_cold` runs one bench at one corner, and `make layout` redraws
build/gds/cw_core.gds. Three longer runs are make targets outside CI, each with its result committed:
`make crossings` runs the crossing table (doc/crossings.md), `make trim-sweep` simulates all 64 trim codes at
each corner and asserts that the trim bench's search picks a code of the same unit count (doc/trim_sweep.md and
doc/trim_sweep.csv), and `make step-study BENCHES="startup freq" STEPS=10,20` runs benches at larger transient
steps beside a 5 ns run and writes the step table of the design notes (doc/step_study.csv holds every run).
`make datasheet` writes `doc/datasheet.md` and its plots from the reports that `make test` leaves in
build/signoff/, and runs the start-up simulation that its first plot needs.

## Notes on CI

`.ci/run` installs what it needs, checks the machine's tools and runs `make test`: the script tests, the layout,
`signoff run` on each configuration in signoff/ in turn, and the pending list. signoff runs a configuration's
spec phase, then its fault phase, so the wall time is set by each phase's CPU over the machine's cores and by its
longest job. Budgets, on an unloaded 8-core machine: the macro's spec phase at most 120 CPU-minutes with no job
over 6 minutes, its fault phase at most 30 CPU-minutes with no fault over 6 minutes, every other configuration
within 2 minutes, and the whole of .ci/run on a clean clone within 30 minutes.

The clean-clone run that made the results above (commit 63a56b6, empty HOME, 8 cores, nothing else running):

| part | wall time | CPU | longest jobs | budget | met |
|---|---|---|---|---|---|
| cedwake, spec phase | 991 s (16.5 min) | 120.3 CPU-min | slowramp 400 s (ff_hot), 387 s (tt), 367 s (ss_cold); handover 286 s (ff_hot); model 283 s (tt, ss_cold); powerup 270 s (tt); flow 244 s | 120 CPU-min, no job over 6 min | no: 0.3 CPU-min over, and all three slowramp runs over |
| cedwake, fault phase | 333 s (5.6 min) | 8.5 CPU-min from the totals, 5.6 summed over the fault runs | reset_from_raw_q 331 s; resistor_chain_shorted 98 s; mirror_output_narrow 51 s | 30 CPU-min, no fault over 6 min | yes |
| cedwake, whole configuration | 1324 s (22.1 min) | 128.8 CPU-min | | | |
| cw_core, whole configuration | under 30 s | 1.0 CPU-min | spec 19 s, drc 4 s, faults 2 s, lvs and pex 1 s each, as signoff prints them | 2 min | yes |
| .ci/run, clean clone | 22 min 44 s | 129 CPU-min user, 1.2 system | | 30 min | yes |

A later clean-clone run, of ba41a03, which changed only the README, gave the same verdicts and pending list in
23 min 5 s (132 CPU-min user, 1.3 system): the spec phase 1011 s and the fault phase 333 s, as signoff printed
them. Its job times and each phase's CPU were not recorded.

The spec phase's CPU, by bench, summed over the ngspice processes that ran in each bench's run folders: model 25.6
CPU-min, slowramp 18.4, handover 12.4, trim 8.4, powerup 7.5, supply 6.5, mc 5.8, noise 5.3, handover_first 4.9,
drift 4.7, freq 4.3, startup 2.9, system 2.3, and under 1.5 each for the rest (114.7 in all; the flow's and the
qualifier's tools are not in it).

The spec phase's CPU and its three slowramp runs miss their budgets and stand in signoff/pending
(ci:spec_phase_cpu, ci:slowramp_job_time). Four earlier clean-clone runs gave 120.6 CPU-min with slowramp 336 to
375 s (29e1bef, before KLU, the model's straight ramps and the DC trim sweep), 127.6 CPU-min with slowramp 361 to
393 s (0bf1a5e, with KLU), 125.4 CPU-min with slowramp 353 to 385 s (79b84a4, with the model's straight ramps as
well) and 122.0 CPU-min with slowramp 365 to 393 s (59007e3, with the DC trim sweep as well): each change took time off its benches, and the same work still varies by several percent from one run to
the next on this machine. slowramp at 5 ns is at least 660,000 points, and neither a larger step (at 20 ns the
control latch stopped half-way at ff_hot, at 10 ns it fell back at ff, 70 C and 1.6 V; design notes) nor KLU in
place of Sparse 1.3 (about 9% less time alone) brings its time under 6 minutes with a margin. The model bench runs 8
decks side by side at each corner, and the sweeps and the trim and hand-over benches several, so while they run
there are more ngspice processes than cores; the CPU of a deck was about the same as in runs with no more processes
than cores (powerup about 150 s a corner in both).

CPU-minutes are the CPU of `signoff run signoff/cedwake.toml` and of the children it had waited for, read from
/proc every 2 s while the run went on, at the moment that each phase printed its result; the spec phase includes
the configuration's layout checks and extraction, which take seconds. Job times are the span of each job's run
folder, from its first file to its last. The drift and supply sweeps, the model, trim and hand-over benches run
several ngspice processes side by side inside one job, so their CPU is larger than their time. Each command
bench's `minutes` is at least three times its time in this run.

The steps that bring the benches' time down come from the step study in the design notes ("CI time"):
each bench takes the largest step whose judged figures agree with a 5 ns run at every judged corner and at every
crossing where it was run. A 10 ns step let cw_ctl's latch fall back after a decision at ff, 70 C and 1.6 V,
which the three corners did not show, so startup and powerup keep 5 ns. slowramp and powerup, the longest decks,
solve with KLU in place of ngspice's default Sparse 1.3, for 7 to 10% less time with the same figures; device
bypass, which would have saved more, moved the frequency by about 1% and was not taken. The model integrates a ramp
in 5 ns steps only while the reference starts, and then waits for the decision level at once, which took the
qualifier bench from 257 s to 47 s with the same figures. trimgap, which asks for the copy ratio at DC, is a DC sweep
of the code in place of a transient that stepped it every 4 us, 30 samples in about a minute of CPU in all. Faults aim at the shortest bench that
catches them: reset_from_raw_q at the first hand-overs (handover_first), and trim_switches_swapped at one
typical run of the trim step (trim_step_typical) rather than its 30 mismatch samples.

## Layout of the repository

| path | contents |
|---|---|
| `spice/` | one cell a file (`cw_iref`, `cw_mirror`, `cw_core`, `cw_ctl`) and the top level `cedwake.spice` with the wire loads between cells, and `cedwake.cells.toml`, the cell list that the sign-off and crossing configurations include |
| `layout/` | the script that draws cw_core, and the one that renders its picture |
| `benches/` | plain ngspice testbenches, one a bench of the sign-off configuration, the model, system, handover and trim command benches, `trim_code.py` and `trim_nominal.inc`, which set the nominal trim code in every bench, and `ngspice_run.py`, which runs their decks and fails on an error in the log or a run that stops short |
| `model/` | `cedwake_osc.sv`, the real-number model of the macro |
| `rtl/` | `cedwake_qual.sv`, the clock qualifier |
| `tb/` | the qualifier's self-checking testbench around the model, its reset test and the script that runs both |
| `flow/` | the stock OpenROAD flow on cedwake_qual: its script, configuration, constraints, the timing report and the standby simulation |
| `scripts/measure.py` | periods, frequency, settling, clean cycles, supply current, reference start-up, the core's decision, the system bench's clk_out checks and the trim codes' currents, frequencies, steps and gaps from wrdata waveforms |
| `scripts/model_fit.py` | the model's parameters from the block runs, and the comparison of model and transistor periods |
| `scripts/jitter.py` | the period jitter estimate from the noise bench's spectra |
| `scripts/datasheet.py` | writes `doc/datasheet.md` and its plots |
| `scripts/crossings_table.py` | writes `doc/crossings.md` from the crossing run |
| `scripts/trim_sweep.py` | compares the sweep of every trim code with the trim bench's search and writes `doc/trim_sweep.md` and `doc/trim_sweep.csv` |
| `scripts/step_study.py` | runs benches at larger transient steps beside a 5 ns run and writes the step table of the design notes from `doc/step_study.csv` |
| `signoff/` | the sign-off configurations of the macro and of the drawn core, the locked limits and the pending list |
| `crossings/` | the configuration of the crossing runs, which CI does not run |
| `sweeps/` | the configuration of the sweep of every trim code, which CI does not run |
| `tests/` | tests of the measurement, trim, model-fit and jitter scripts, their input cases and the planted faults |
| `doc/` | the datasheet and its plots, the design review table, the design notes, the crossing table and the layout picture |

## Testbenches

Every bench drives en, range and the trim inputs through 10 kohm with 10 ns edges and loads osc with 20 fF. Every
bench but trim and trimgap holds the nominal trim code 26. trimgap is a DC sweep; every other bench's transient caps
ngspice's step at 5 ns, except where the step study
of the design notes ("CI time") found a larger step whose figures agree with the 5 ns run at every judged corner:
lowrun 100 ns, refstart and system 20 ns, mc and drift 10 ns. The measurement script
reads the waveforms that the bench writes and prints `name = number`.

| bench | what it runs | figures |
|---|---|---|
| startup | whole circuit from en, high range, 400 us | t_settle_us, clean_cycles, f_khz, settle_edges |
| powerup | supply ramped over 1 ms with en tied high and every node from 0 V, then 300 us | the same, timed from the end of the ramp |
| lowrun | whole circuit from en in the low range for 2 ms, 26 to 46 periods, 1.4 to 2.4 times the 19 cycles before the stall of the design review's finding 21 | the same as startup |
| slowramp | supply ramped over 3 ms with en tied high through 10 kohm and every node from 0 V, then 300 us, so that about 200 high-range hand-overs happen at a rising supply | the same as powerup |
| handover | whole circuit in each range at a 5 ns step, then a rerun with a step of 50 ps or less around the first six high-range and four low-range crossings of Q, centred again on the rerun's own crossings (at most three reruns) when they move more than 20 ns | margin_ns (Q past 90% of the supply, 10% falling, to the peak of the fired d), d's peak, and the order margins of the drivers |
| handover_first | as handover, but only the first hand-over each way in each range after en, which run on the starting reference | margin_ns |
| power | whole circuit, supply split by block, mean over the last ten periods | p_uw and each block's current |
| powerdown | whole circuit running, then en low, mean of the supply current from 60 to 100 us later | i_na |
| freq | high range to 150 us, then low range | f_high_khz, f_low_khz, ratio |
| drift | freq at 0, 14, 25, 42, 56 and 70 C | high_pct, low_pct |
| supply | freq at 1.6, 1.7, 1.8, 1.9 and 2.0 V | high_pct, low_pct |
| mc | high range, one mismatch sample a run | f_high_khz |
| refstart | cw_iref and cw_mirror from en, with a forced 2 us collapse at 150 us (a and b pulled to vss and pb to vdd through kit transistors driven by the bench), and from a 1 ms supply ramp with en tied high | t_us, overshoot (peak of the current over its final value), collapse_us (end of the collapse to within 5% of final), copies_na (the start-up comparison copies' current at 145 us) and saturation margins |
| decision | cw_iref and cw_mirror charge the drawn core's vc0 from its reset, in each range | vdec_high_mv, vdec_low_mv, ramp slopes and firing times |
| trim | the trim search at 25 C and 1.8 V with the corner's process and passives: a run of its own for the nominal code and for the code that its frequency predicts, a prediction corrected from the measured local slope, and neighbours until two codes one unit apart bracket the 140.7 kHz target (it fails if its pick lies at the edge of the codes simulated); then both ranges with the picked code at the corner's own supply and temperature | code, err_trim_pct, err_corner_pct, err_corner_low_pct, the codes simulated and f_code_NN_khz of each |
| trimgap | cw_iref and cw_mirror into vck held at 0.3 V, a DC sweep of the code through the 64 codes, one mismatch sample a run | gap_pct, step_max_pct, step_min_pct, ratio_min, ratio_max, i_nominal_na |
| model | block runs of the core charged by the mirror and reset by cw_ctl at three supply and temperature points at the nominal trim code and at the corner's point at codes 0 and 63, then the model in Icarus and the whole circuit in both ranges at each of the three codes, each from en | period_err_pct at the nominal code, period_err_codes_pct (worst of codes 0, 26 and 63) with each code's error, t_settle_code_NN_us and settle_edges_code_NN of each code's whole-circuit run, the copy ratios and decision levels of the end codes, the model's and the transistors' periods, slopes, decision levels and delays |
| system | whole circuit with cedwake_qual in the loop through d_cosim, from en_req, ending in a stop request 300 ns after an osc rise, and at tt one range change each way | qualified_cycles, bad_pulses, stop_periods |
| qual | the qualifier's testbench around the model at three typed parameter sets, with start, range and stop cases, and its reset test, in Icarus | failures, unknown_outputs, and apart late_stops_osc_held_high and unknown_outputs_without_reset |
| flow | the stock OpenROAD flow on cedwake_qual at the slow and fast corners with a 5% derate, and the routed netlist's standby current in ngspice at each corner's own supply and temperature | violations, setup_slack_ns, hold_slack_ns, standby_CORNER_na |
| noise | .noise of the charge current and of the thyristor's NMOS at its trigger, with the settled ramp timing | jitter estimates of each range |

The settling time runs from the 50% crossing of en to the start of the first period after which every period lies
within 5% of the settled period, which is the mean of the last five. A period counts only between rail-to-rail
rising edges, and the script gives no value unless osc still has such an edge within two periods of the end of the
run. The supply current is the delivered current and gives no value if its mean is negative. The ramp case of
refstart is timed from the moment vdd reaches its final value and is clipped at zero.
