# Design notes

Each entry is a failure met while designing, with its cause and the fix that went into the cells or benches.

## Reference (cw_iref, cw_mirror)

**Supply currents ring under the trapezoidal method.** The current through the 0.3 V load of the refstart bench
rang by about 6% for tens of microseconds while every node voltage was steady, so the 5% settling time read 25 us
instead of 10 us. The cause is the trapezoidal integrator on the stiff loop. Every bench now runs with
`method=gear` (set once in the sign-off configuration).

**A hard start-up kick collapses the loop.** A W/L 1 device pulling pb and pc straight to vss drove M1's gate to
0.73 V, far past its final 0.43 V. The loop then fell back toward zero current and restarted slowly (31 us at tt,
and no start for 200 us at ff_hot). The kick now pulls pb only toward M2's gate (node b), which bounds how far pb
can fall, and pulls pc to vss.

**A weak discharge of the start-up node leaves the kick on.** With the node discharged by a W/L 0.1 device, M2
conducted in reverse at ss and held M1's gate at 0.36 V while the kick drew 27 uA. The discharge device is W/L 10.

**A diode-stack start-up alone leaves the cascodes off.** A continuous stack kept pc high, and the reference took
170 us at tt and never started at ss. The stack stays only as the guard against a collapse after the kick.

**The kit's pfet_01v8 has no usable bin at W 0.42 and L 20 at ss.** The model stops with "Pclm not positive". The
cascode bias devices use W 1.

**The tt frequency came out at 171 kHz.** The cell's own parasitics on vck are about 8 fF, not the 40 fF assumed,
and Vgs(M1) is only 0.43 V. The resistor was lengthened from ten segments of 865 um to ten of 1049 um (about
10.5 Mohm, 41 nA), which centres the high range at 141.2 kHz on the schematic.

**The extracted core ran at 123 kHz.** With the drawn core, the vck node grew by about 9% (the slope of the
decision bench fell from 0.134 to 0.122 V/us) and the decision rose by about 5% (467 to 489 mV at tt), because the
layout adds about 27 fF on vck and 4 fF on x. The resistor segments were shortened to 916 um (about 9.2 Mohm),
which puts the high range at 141.3 kHz at tt on the extracted core and 116 and 174 kHz at the two extreme corners.

**The kick's charge on pb lifted M1's gate, and the loop fell back at ff_hot.** When the kick lifts b, the charge
that pb's three large gates give up passes through M2 into a, which reached 0.52 V against a final 0.362 V at
ff_hot. M1 then held b low while a decayed through R, the mirror current fell below half its final value, and the
collapse guard restarted the loop several microseconds later at 3.8 times the final current (16.3 us to settle).
A tie from pb through a diode to b is now held from en until a 1/250 copy of the mirror current has charged K.
It keeps b up while a decays, and its diode stops it pulling pb once pb is within a threshold of b, so it cannot
drive the mirror past its final current. At ff_hot a now stays between 0.33 and 0.39 V after the kick and the
current settles in 10 us; the peak of 3.3 is the kick's own charge, before the tie matters. The tie stays in the
design; the kick and K were later replaced (below).

**Ending the kick itself on the loop's current surged or stalled the start.** Four designs were tried and
simulated at tt, ss_cold, ff_hot and ff at 0 C (each has its record in doc/attempts): a copy of the mirror
current charging the node that empties S (the kick then lasts 100 to 200 ns, and the pb-to-b pull overrides M1,
so the loop regenerates to 20 to 300 times its final current); a current-limited pull of pb to vss (the peak
follows the pull current, microamps from any device without the reference); a capacitor on b (M1's gate no
longer overshoots, but pb shares its charge with b and lands below its final level); and a held diode tie in
place of the kick (1.2 to 1.3 times in the en case, but after a slow supply ramp the copy ends it below 1 V of
supply, and the loop stays with pc about 0.6 V below vdd, the cascodes starved and under 5 nA flowing). With the
kick kept and ended on M1's gate, the peak stayed at 2.2 at ss_cold and 3.3 at ff_hot, and up to 4.7 at the
crossings.

**A start with no kick: pc held at vss, and the tie and the hold ended by the loop's two branch currents.** Three
causes of the peak were found by writing pb, pc, a, b and the control nodes beside the output current. First,
the kick pulled pc from vdd to vss within 20 ns when en rose, and the cascodes' gate capacitance dragged pb down
with it. Second, an integrating copy (K) cannot tell a start from a starved cascode after a slow ramp, so it ends
its hold too early there. Third, once the loop regenerates, M2's gate b outruns its source a, which carries M1's
gate and the resistor, so the current runs ahead until a catches up. The fix, one piece for each: in power-down
pc now sits at vss (with the bias diodes cut) and pb at vdd, so en moves no large gate; J1 holds pc at vss and J
holds the diode tie while a 1/40 copy of the mirror current exceeds a quarter-size replica of M1 on a, a static
comparison that falls only when M1 sinks a tenth of what the mirror delivers and stays at its preset while both
currents are zero; J falls 24 to 28 us after J1, so the tie still holds b when the release of pc couples into pb;
and a 0.6 pF MIM capacitor on b slows M2's gate to the pace of a. Without the capacitor the peak was 2.5 to 3.6,
with 0.3 pF 1.4 to 2.0, and with 0.6 pF 1.22 (ff_hot) to 1.34 (ss_cold), 1.17 to 1.39 at the crossings. On the way, three
steps failed: a single comparison node that released pc and the tie together let pc's release couple pb up and
the loop fell back at ff_hot, since the replica on a decays slowly and held the node low; a PMOS from pc to pb
stopped one threshold above vss and left the cascodes starved at ss_cold; and a W/L 1/20 pull on pc, slower,
raised the peak to 3.7 to 5.1 and left J1 too low to pull pc after the 1 ms ramp. The
reference settles in 14 to 35 us (10 to 12 us before, with the kick), well inside the refstart limit of 100 us.

**The kit's nfet_01v8 has no usable model at W 0.42 with L 20 at ss, nor at L 50 or 100.** ngspice gives NaN at the
operating point or finds no model. Long start-up devices are built from W 1, L 20 pieces.

**The start-up comparison copies drew 2.6 nA once started.** At ff_hot, Xpk and Xpk1 (W/L 1/1.5) carried 1.30 and
1.34 nA 120 us after en, against a budget of under 1 nA for the start-up circuit once started. The copies are now
W/L 1/4.5 and the replicas W/L 1/4 (a twelfth of M1), a third of their old sizes, so the comparison keeps its
ratio. The MIM capacitors on J1 and J were cut to about a third as well (1.2 and 4 um square), so that the hold
timing stays close to what it was. The two copies draw 0.76 nA at ff_hot and 0.81 nA at tt and ss_cold, which the
refstart bench prints as copies_na and the refstart_copies row holds below 1 nA. At the crossings they draw 0.55
to 0.95 nA, except with slow devices and low passives at 0 C and 1.6 V (ss_passives_low), where the low resistance
raises the reference current and they draw 1.12 nA; no row judges the crossings' copies, and the copies were not shrunk
further. J now falls 9 to 15 us after J1 at half the supply (10 to 12 us before). The
reference settles in 8.7, 29.1 and 47.9 us at ff_hot, tt and ss_cold (15.8, 24.2 and 42.3 us before), and its
peak stays at 1.09 to 1.18 of its final current.

**The collapse guard restarts a collapsed loop slowly at ss_cold.** The refstart bench holds a and b at vss and pb
at vdd for 2 us at 150 us, and the loop then takes 469 us to return within 5% at ss_cold (91 us at tt), against
200 us. With a held near vss by the resistor, only M2's nanoamp or so discharges pb, and the guard's current
into b falls to tens of picoamps within 100 us as pb - b nears two thresholds. Three stronger diode stacks were
simulated (doc/attempts/refstart_collapse_*.md). The widest, W/L 4/1 diodes, still took 278 us at ss_cold and
already carried 22.5 pA in the running loop at ff_hot, against 5 pA. A guard on the voltage between pb and b
cannot meet both limits, because the running loop holds 0.59 V across it at ff_hot while the collapsed loop at
ss_cold leaves 0.9 to 1.1 V. A fourth attempt passed part of the guard's current into J through a PMOS gated by b,
so that the tie would restart the loop as after en; at ss_cold the node between the guard's diodes sits below the
PMOS's threshold and J never reached the tie switch's threshold (471 to 496 us). The guard is unchanged, and the
refstart_collapse row stands in the pending list, not met at ss_cold with 469 us (91 us at tt, 25 us at ff_hot).

**The tie held on too long at high passives.** With J's capacitor 4 x 4 um, J fell 9 to 15 us after J1, and with
fast devices and high passives the tie still held b while the loop had reached its current, which peaked at 1.6
times its final value. J's capacitor is now 3 x 3 um (about 20 fF), J falls 8 to 9 us after J1 at tt, ss_cold and
ff_hot, and the refstart bench gives a peak of 1.10, 1.13 and 1.03 of the final current and a settling time of 29.1,
47.9 and 9.9 us at tt, ss_cold and ff_hot (schematic).

## Trim (cw_mirror, benches/trim.py, benches/trimgap.sp)

**Binary groups of the old unit leave gaps of about 5%.** Cutting the 60 um2 copy into 47 units of 1.28 um2 in
binary groups gave a median worst gap of about 4.6% over 30 samples in a count model with the kit's unit sigma (11.6% um,
read from 100 units at tt), against a budget of 2.4%. Units of 2.4 um2, 64 to the reference, in groups of 1, 2,
3, 6, 11 and 21 gave about 2.0% in the same model (2.17% at the 95th percentile of 300 sets of 30), and the trimgap bench's worst of 30 samples is 1.95% (1.96% when it stepped the code in a transient, below).

**A group written with m alone drew the mismatch of one unit.** ngspice's m multiplies the current of an instance,
but the kit draws one mismatch value for the instance and divides it by the square root of its mult parameter.
Sixty groups of six units showed a current sigma of 3.33% as separate devices, 7.70% with m=6 and 3.15% with m=6
mult=6 (tt, one seed). Every device of several units sets mult equal to m.

**The first code of the search ran on an unsettled reference.** With the count starting 55 us after en, the
periods of code 0 rose by 0.7% through its span at every corner, while the reference had long passed the refstart
row's 5%. The count now starts 115 us after en.

**ss_cold's lowest codes held too few periods.** The search first asked for two whole periods after the one that
holds the change. At ss_cold code 1 runs near 85 kHz and its 40 us span gave only one. The search now takes the
mean over the whole periods after that one, at least one. Consecutive periods of one code agree within 0.17%.

**The decision bench released its reset on a reference that had not settled.** The trim mirror's larger gate area
on pb slows the reference's start (42 us to 5% at ss_cold against 35 us before), and the decision bench released
vc0 40 us after en, so at ss_cold the two halves of its ramp from 50 to 200 mV differed by 24% and the script
refused it. The reset is released 80 us after en, and the decision levels came out as before (422, 495 and
540 mV at ff_hot, tt and ss_cold).

## Thyristor core (cw_core)

**The output inverter draws shunt current while x falls.** An inverter NMOS of 0.42/0.5 drew 0.5 to 1 uA while x0
sat between 0.65 and 0.9 V. The NMOS is now 0.42/0.15, which loads x0 less and moves the switching point, and the
high-range charge per firing fell from 128 to 97 fC. In the low range x0 still falls slowly (about 1 us from 0.9 to
0.65 V), because Mp gives only about 0.4 uA there while it lifts 2.8 pF. The shunt costs about 174 fC a firing at
tt. A second thyristor stage or a current limiter in series with Mp would remove it.

**A strong Mp lifts vck far past the decision.** Mp at 0.42/1 (11 uA) lifted vck to 1.2 to 1.4 V before the reset,
costing about 300 fC a firing. Mp is 0.42/2.

**The node capacitance fell short with two large units.** Two MIM units of 125 fF gave only 267 fF on vck. The
fixed capacitor is three units of 93.8 fF, giving 299 fF with the devices and wire loads.

**The ratio came out at 7.45 with 27 range units.** The lower trigger of the slow ramp and the fixed logic delay
shorten the low-range period. Two more units (29 in all) give 7.89 at tt from the freq bench. One unit moves the
ratio by about 3%.

**The ratio moves with the drawn wiring.** The schematic's 29 range units gave 7.09 at ff_hot and 7.03 at the
crossing with fast devices and high passives. A schematic trial with 31 units and 10 fF more on vck gave 7.23 to
8.48 over the corners and the passive crossings. The extracted core with 31 units reads 7.49 at ff_hot and 8.54 at
ss_cold, because the range plates also gained about 150 fF each. The count stays at 31 (see the crossing table for
the passive crossings).

## Crossings

**The passive crossings leave the stretch window.** On the schematic with 29 range units, the high range read
106.7 kHz with fast devices and high passives and 193.8 kHz with slow devices and low passives, and the ratio read
7.03 at the first of these. On the extracted core with 31 units they read 106.0 and 192.7 kHz, and the ratio lies
from 7.47 to 8.54 over all seven crossings. The high-range frequency is a stretch row and the trim mirror is later
work, so no design change was made for it. Every binding row holds at every crossing (doc/crossings.md).

## Drawn core (layout/cw_core.py)

**Metal over the MIM array is expensive.** Magic's extraction puts about 166 aF/um on a 0.3 um met4 wire over the
met3 bottom plate, and it also counts a met4 top-plate pad over the capm against vss (1.7 fF more for a 6.1 by 2 um
pad than for a 1.2 um one). The first floor plan (1.8 um lanes, two lane buses a phase, large pads) gave 53 fF of
wiring on vck. The fixed units now share one row, so each phase needs one lane bus, the lanes are 0.9 um, and every
unit has a small pad. That gives 27 fF, of which about 9 fF is the lane bus over the sheet, 4 fF the riser outside
it and the rest the pads, the stubs and the track.

**A long x track slows the decision.** With the devices in a 3.5 um pitch, the x track ran 18 um beside the vc
track and x carried 7.2 fF. The devices were packed so that the x stubs span 5.5 um, and x runs between tracks that
hold still while it falls (r and rn). x now carries 5.5 fF, of which 0.7 fF is to vc.

**Magic does not stack a via4 on a MIM contact.** Via3s under the footprint of the via4 on a range unit's pad were
cut into slivers, which Magic's rules report as MIM contacts under 0.32 um. The via3s sit at the pad's corners,
clear of the via4.

**Contacts stacked at the licon pitch break the mcon spacing.** An mcon on every licon of a column is 0.17 um from
the next, against 0.19 um. The mcons of a column are placed at a 0.36 um pitch of their own.

**The PMOS gate pads sat too close to the n-tap ring.** The li of a gate contact below the PMOS was 0.16 um from
the ring's li, against 0.17 um, and the met4 riser did not enclose its via3 by 0.065 um. The n-tap ring moved down
by 0.1 um, and the riser ends on a 0.4 um pad around the via3.

**A planted fault stopped applying.** The circuit fault is a patch to cw_iref.spice, and it was written before the
resistor segments were shortened, so its context no longer matched and the fault check failed to run. The patch
is now made against the cell as it stands. Any change to a patched line needs its fault patch remade.

**The decision limits came from the schematic.** The first limits of the decision row (358 to 540 mV) were the
schematic's corner values widened for a factor of 2 in slew, and the extracted core read 539.6 mV at ss_cold. The
limits now come from the extracted core's corner values widened the same way (390 to 570 mV).

## Control (cw_ctl)

**Static long devices in series with short switches make no delay.** The channel charge of the long device dumps
into the output when the switch closes, so each tap gave only about 1 ns at tt. The length is now in the switching
pull-ups of each delay tap.

**The kit has no nfet or pfet bin above L 20 at W 0.42.** ngspice reports "could not find a valid modelname".

**The first cut drew 54 nA.** osc is now taken from r1, r0n is driven straight from the NOR3, s0n is one OAI on
the half-taps, and each tap's length was trimmed. The control now draws about 50 nA at 140 kHz.

**One edge of the order was short at ff.** After the s0n change, its two-high pull-up left 1.76 ns from s0n to r1
at ff_hot. That pull-up is 0.84 wide and the last pull-up L 3.2, which gives 2.13 ns.

**The fired thyristor was reset before the latch had switched.** r0n and r1 followed Q straight from the NOR
latch, so the reset that a firing triggers removed d while Q was still moving. With the transitions resolved at
a 50 ps step, Q crossed 90% of the supply 1.23 ns after the fired d had peaked at tt, a negative margin, and in
the low range at ff_hot the latch could be left half way. Every reset and delay tap now takes qr, a copy of Q
regenerated by a Schmitt trigger and an inverter, and the NOR3's pull-up is W 1 so that Q completes its edge
before qr moves. The margin from Q's 90% crossing to the peak of d is now 3.2 ns at tt, 5.4 ns at ss_cold and
2.2 ns at ff_hot, with each order margin of the drivers at 2 ns or more.

**Long runs of the old control did not stall in these benches.** The lowrun deck (2 ms in the low range from
enable) and the slowramp deck (3 ms supply ramp, en through 10 kohm) ran 45 and 52 clean cycles on the old
control at ff_hot, with signoff's settings, so the stall at 904 us of the design review's finding 21 was not
reproduced here. A stall in ngspice needs the latch to land on its metastable point, which these runs did not
reach; the handover bench shows the same race as a negative margin, and its row catches the old reset (fault
reset_from_raw_q).

**The hand-over bench's fine windows missed the edges after the reference's new start.** The fine run holds a 50
ps step in windows placed on the coarse run's Q swings. Its first window covers en and the first 150 ns of the
reference's start, and stepping the start finely moved every later hand-over by about 115 ns at ff with 1.6 V,
outside its window ("a driver edge lies outside a resolved window"). The fine run with its windows centred on
the previous fine run's swings lands within a nanosecond of it, and so does a run with windows 300 ns wide, so
the move comes from the coarse step through the start, not from a race. The bench now centres the windows again
on the fine run's own swings and repeats it, at most three runs in all, and fails if they still move more than
20 ns. The slower start at ss_cold (the reference delivers its current about 30 us after en) also left only five
Q swings in the 45 us coarse run of the high range; it now runs 70 us.

## Model (model/cedwake_osc.sv, benches/model.py)

**A fired thyristor left latched spoils the next ramp.** The first block run pulsed the latch inputs on a fixed
schedule, so each phase stayed fired for several microseconds. Its Mp held vck and the mirror's output node at
vdd, which pulled the mirror out of saturation and kicked its cascode bias, and the next high-range ramp started
with a step and ran 10% slow. The model then missed the high range by 18%. The block run now steers the mirror to
vc0 throughout and waits 30 us after each reset before the next ramp.

**Resets driven from the bench start the ramp differently from the control.** With r0 and r0n driven through
10 kohm with 10 ns edges, the low-range ramp started about 4 mV higher than in the loop. cw_ctl now drives the
core's resets in the block run, with its latch inputs pulsed from the bench. A smaller offset of the same sign is
left in the low range, which the steered-mirror run does not reproduce, so the model's low-range period is 1.4 to
2.3% short of the transistors' at the three corners. Its cause has not been isolated.

**The high-range ramp is never straight.** The charge that the mirror's output node dumps at the switch steepens
the first 0.7 us, and regeneration steepens the end. The slope is therefore the least slope over 25 mV steps,
taken the same way on the block run and on the whole circuit, and the two agree within 0.4% at every corner.

**The reference overshoots at ss_cold.** The first ramp after en crossed 50 and 250 mV faster than the settled
slope allows, so a first-order start could not be fitted. Such a start is now taken as a step after the fitted
delay.

**The model bench trusted ngspice's exit status.** Its block runs and its whole-circuit run failed only on a
non-zero exit, while the system bench also read the log for errors and checked that the waveform reached the end
of the transient. Both benches now run their decks through benches/ngspice_run.py, which does both checks, and
the system bench's own wall-clock time-out is gone: signoff bounds a bench by its minutes.

**Scaling the slope alone misses the end codes by up to 5.8%.** The transistors' frequency moves less than the
copy ratio, because the decision level rises with the slew. With only the slope scaled by the code, the model's
period at codes 0 and 63 was 3.6 to 5.8% off in the worse range. The block runs at the end codes also give the
high range's decision level over the nominal code's (0.953 to 0.956 at code 0, 1.005 to 1.027 at code 63), the
model scales both ranges' decision levels by it, and the end codes then come within 0.7 to 3.3%. The largest is
the low range at code 63 at ff_hot, where the low range's slope moves about 2% more with the code than the high
range's that the model takes for both.

**The model still missed 3% at code 63 at ff_hot.** With the decision level scaled from the end codes' block runs
and the control's delay taken at the nominal code, the period error at code 63 was 3.29% at ff_hot and 1.84% at
tt, while only the nominal code's error was a row. Both the decision level and the control's delay move with the
slew, so the model now takes the slope, the decision level and the control's delay at codes 0 and 63, in each
range, from the block run at that code, and interpolates them linearly in the conducting units between code 0,
the nominal code and code 63. The worst of codes 0, 26 and 63 is
now a row at every corner (model_codes, at most 3%): 1.43% at tt (code 0), 1.01% at ss_cold (code 63) and 2.39% at
ff_hot (code 0), against 1.39%, 0.99% and 2.28% at the nominal code. ff_hot's error is mostly the low range's
shortfall of the nominal code, whose cause is given above.

**The start-up fit read a later ramp.** With the larger gate area on pb the reference starts later, and at tt the
first ramp had not risen by the first reset, 14 us after en, so the fit took the ramp after that reset and gave a
delay of 44 us with no time constant (ss_cold gave the same before the trim). The first reset now comes 59 us
after en, and the fit fails if the ramp has not reached 250 mV by then. The fitted delay is 14.5 us at tt,
28.2 us at ss_cold and 10.4 us at ff_hot.

## Qualifier flow (flow/run.sh)

**The stock flow's port and clock buffers leak more than the logic.** By default the flow puts clkdlybuf4s15_1
delay buffers on every port and builds the clock tree from clkbuf_8. buf_1 on the ports and clkbuf_2 in the tree
(BUFFER_PORTS_ARGS, CTS_BUF_LIST) cut the leakage in the ff 100 C Liberty from 549 to 496 nA. ABC_AREA gave 91
cells instead of 68 and more leakage, so it is not used.

**The worst hold check is a removal check.** It runs from the clear synchroniser's output to the asynchronous
clears of the other flops at the fast corner, and HOLD_SLACK_MARGIN = 0.1 leaves it at about 0.18 ns with the
stop logic (78 cells).

**Leakage at 0 C and 70 C is not in the library.** The sky130hd Liberty files are at -40, 25 and 100 C, and the
-40 C and 100 C files bracketed the fast corner between 0.26 and 496 nA. The flow bench now writes the routed
block with write_cdl (fill and tap cells included) and simulates its supply current in ngspice with the kit's
cell netlists at each corner's own process, supply and temperature, with en_req, osc and range_req low. At tt the
simulation gives 0.180 nA against 0.209 nA from the 25 C Liberty file for the same netlist.

**ngspice's default gmin swamps the block's leakage.** The 1 pS that ngspice puts across every junction added
about 0.67 nA at tt, more than the whole block draws (0.85 nA instead of 0.18 nA). The standby decks set gmin to
1e-18 S, at which the ss_cold figure moves by under 0.01 pA.

**The standby transient is slow to start and one node never settles.** With por_n high from the start, or with
a longer maximum step, ngspice crawled at 1 to 35 ns steps, and a tighter reltol aborted the run. The deck
releases por_n at 1 us and runs 2 ms at a 1 us step. The por_n edge lifts one node inside the and2 that por_n
drives by about 1 mV, which does not recover within 10 ms, so the transient reads about 0.5 pA off the operating
point. The script accepts 2% or 2 pA between them and fails beyond it.

**The old constraints left the new ports untimed without an error.** With en still listed among the inputs,
OpenSTA warned that an input delay is not allowed on the output en (STA-0440), and en_req and en had no delay
at all. en_req joined the asynchronous inputs and en the budgeted outputs.

**The clk_out gate is not timed by the flow.** OpenSTA does not check the AND of osc and the gate register,
because clk_out clocks nothing inside the block. The gate changes 0.33 ns (fast) to 1.01 ns (slow) after the
falling edge of osc reaches the AND, read from the final design's arrival times. The system bench and the
qualifier's testbench check for short clk_out pulses instead.

## Qualifier (rtl/cedwake_qual.sv, tb/)

**A reset test with por_n high from time zero finds every output unknown.** With en and por_n both high from the
start, the clear never has an edge, so no flop is ever cleared and range, ready and clk_out stay unknown. Any
design whose only clear is asynchronous behaves so. por_n is the always-on domain's power-on reset and is low
until both rails are valid, so the reset test holds it low from time zero in its en-high case. The case with
por_n high from time zero stays in the test, outside the interface, and its count is printed apart as
unknown_outputs_without_reset (89 with case (e) below).

**Dropping the macro's en under a running clk_out cut the last pulse.** With en an input of both the macro and
the qualifier, en falling just after a rising osc edge cleared the gate at once and the macro forced osc low,
leaving a clk_out pulse of 1 to 2 ns. The system bench never stopped the clock, so no row saw it. The qualifier
now takes the request en_req and drives en as en_req OR gate. The gate's clear is asserted while por_n is low or
while en_req and osc are both low, so a request under a pulse waits for osc to fall and the gate closes on that
edge. The planted fault en_straight_from_request restores the old path and the qualifier bench catches it
(clk_out high for 288 to 429 ns against half periods of 2.9 to 4.3 us).

**Closing the gate at once on the request cut the pulse as well.** A clear of por_n AND en_req gets through with
osc stuck high, but cut every stop under a pulse to a tenth of its width and stopped the clock on a request
taken back before the edge. With osc stuck high the qualifier cannot tell a stopped oscillator from a long high
phase, so that case waits for the falling edge or por_n. The bench prints it apart and signoff/pending lists it.

**A request that races a rising osc edge can still clip one pulse.** If en_req falls less than the clear's delay
before osc rises (under 1 ns, like the 0.33 to 1.01 ns from osc to the gate's change in the routed design), the
gate falls after clk_out has risen. The zero-delay testbench and the system bench cannot show it. A clean cure
needs a delay on osc ahead of the AND that the flow keeps, which is not built.

**The clear of the gate leaves out run_n.** run_n follows en through the clear synchroniser, and en is
en_req OR gate, so a gate cleared by run_n would clear itself through its own output. The gate is cleared by
por_n and by the stop condition alone, and every path that lowers run_n passes through one of them first.

**en_req low alone no longer clears the qualifier while osc is high.** The old reset test held en low with
por_n high from time zero, and en cleared every flop. With en_req low and osc held high the stop waits for an
edge, so without a power-on reset the gate and en stay unknown (4 outputs). That case stays in the test, outside
the interface, as case (e) counted in unknown_outputs_without_reset, and case (a) now starts under por_n low
with en_req low, as the always-on domain does.

**The first stop check flagged correct stops.** A check that en never falls while osc is high fired on stops
during start-up, where the gate is closed and osc is free to be cut. The check now fails where en falls with
clk_out still high.

**Icarus 13 gets $isunknown of a concatenation wrong.** It returns 1 for {a, b} with both bits known. The
testbenches use an XOR reduction instead.

**The system bench's first ff_hot period moves with the time step.** ngspice lowers trtol to 1 when XSPICE
devices are present. With a 20 ns step limit the first ff_hot period read 7.8% short of settled and
qualified_cycles fell from 22 to 21. The bench uses a 10 ns limit, at which the frequency lies within 0.2% of
a 5 ns run.

**A missing qual.vvp did not hang ngspice here.** The run went to its end with the qualifier's outputs held low
and no message. The bench checks that iverilog succeeded and that the file exists before it starts ngspice, and
its measurement fails when clk_out gives fewer than three pulses.

## Jitter estimate (benches/noise.sp, scripts/jitter.py)

**d0 is no trigger in the low range.** The reset that follows a firing cuts d0 short, and in the low range d0 can
stay below mid-supply, so d0 cannot mark where the thyristor decides. The trigger level is the ramp voltage at
which the thyristor's x0 falls through mid-supply, where the output inverter switches while the ramp still runs,
and the ramp ends where r0 rises again.

**A bench that no row reads is not run.** The whole run left the noise bench out ("not run, as no row uses
them"), so the datasheet's jitter table had no figures. The row jitter_resistors, the share of the
charge-current noise at 1 kHz that comes from the res_high_po segments, now makes every whole run take the noise
bench at each corner, and the datasheet script stops where a row or a bench figure is missing.

**pytest.approx passes tiny numbers by default.** Its default absolute tolerance of 1e-12 is larger than a
period variance (about 1e-24 s^2) or a noise density, so such a comparison passes whatever the value. The jitter
tests give abs=0 and a relative tolerance.

**The noise bench's high-range run ended before settling at ss_cold.** With the trim mirror's larger gate area
on pb the whole circuit settles later (the startup bench's 40 us at ss_cold against 30 us before), and the 70 us
high-range run of the noise bench held only three periods, the last two 1.44% apart, so the jitter script
refused them. The run is 100 us.

## Measurement

**The datasheet found no value of the sampled trim rows.** signoff lists a row that every mismatch sample must
hold once a sample ("tt sample 7"), where the mismatch row's statistic has one value, so the datasheet script
stopped at the trim_gap row. It now keeps the worst sample of such a row, the largest for a maximum, and fails
on samples of a row with no bound.

**The supply's own power-up transient looked like a running reference.** The refstart script checked that en
really starts the current by averaging the current before en, and the 10 ns supply step at the start of the run
filled that average. It now averages over the second half of the wait before en.

## CI time (benches, scripts/step_study.py)

**A 5 ns step everywhere took CI to 49 to 53 minutes.** Every deck capped ngspice's step at 5 ns, so the 3 ms slow
ramp alone held at least 600,000 points and ran 10 to 11 minutes at each corner. scripts/step_study.py runs a bench
at larger steps beside a 5 ns run, each in a copied tree of its own, and a step is taken only where every figure
that a row judges agrees with the 5 ns run within the smaller of a tenth of its margin and 0.2% of its value (one
count for a count), at every corner where a row judges it and at every crossing where it was run, below the first
step that disagreed at a judged corner. A step not run at every judged corner is not taken. The table below holds every run on record (doc/step_study.csv), with the worst figure's
change over its tolerance and the run's seconds. Taken: lowrun 100 ns, refstart and system 20 ns, mc and drift
10 ns. Studied and kept at 5 ns: startup and powerup (10 ns agreed at the three corners but not at ff_hot_lv,
below), slowramp (below), freq (its ratio moved by 3.5 tolerances at 10 ns at ff_hot), trimgap (its gap by 4.2 at 10 ns, against a
tolerance of 0.2% of a 1.6% gap; it is now a DC sweep, below), powerdown (its current by 3.8 at 20 ns at ss_cold), noise (at 20 ns the jitter
script found no settled ramp at tt), supply (at 10 ns the last high-range period at 2.0 V ran 1.3% long, with no
edge lost, so the sweep gave no value) and handover (its margin at 10 ns). Not studied, and kept at 5 ns: trim and
model, which judge frequencies and periods to 0.2% of their value as freq does, handover_first, and power, which
runs under a minute. No run length, ramp, corner or sample count changed.

**A fault on the trim switches took the whole sampled row.** trim_switches_swapped was aimed at trim_step, whose 30
mismatch samples ran one after another in the fault phase and set its 8.5 minutes in a clean-clone run. The swapped groups add three units from code 3 to code 4 with or without mismatch (4.7% of the
nominal copy), so the fault now aims at trim_step_typical, the same bench and limit at tt without mismatch (1.62% from the transient bench, 1.56% from the DC sweep below),
one run of about 20 seconds; the sampled rows are unchanged.

**At a 50 ns step the control latch stopped half-way.** In the powerup bench at ff_hot, at 1210.26 us, vc0 decides,
osc pulses for about 10 ns, and cw_ctl's Q stops at 0.77 V and stays there for 3.0 us with d0, d1, r0 and r1 at
the rails, so phase 0 ramps again and that period is 47% short; the next decision completes Q. Q and its
complement form a cross-coupled pair whose inputs are then at the rails, so 0.77 V is its unstable equilibrium,
and an implicit integrator that steps far beyond the pair's regeneration time damps the unstable mode and holds
it there. At 5 ns the same bench settles with every decision complete, and the hand-over bench, which resolves
each hand-over at 50 ps or less, gives 2.2 ns of margin at ff_hot, so the stall comes from the step and not from a
race of the circuit; 50 ns was not taken for powerup.

**At 10 ns the control latch let go at a crossing that the three corners did not show.** The crossings, run at
the steps taken from the three corners, met every row but startup and powerup at ff, 70 C and 1.6 V (ff_hot_lv):
startup's last period was off its settled period and powerup counted 4 clean cycles. In the startup run at 10 ns,
47 of cw_ctl's 75 rises of Q lasted 4 ns: Q rose as d0 fired and fell back once d0's 14 ns pulse ended, so phase 0
ramped again and osc lost edges. The same run at 5 ns and at 2 ns has no Q pulse shorter than 3.7 us and the same
figures within 0.25% (t_settle 29.69 and 29.61 us, 48 clean cycles, 134.06 and 133.94 kHz, two edges before
settling), and the hand-over bench, which steps each hand-over at 50 ps or less, gives 3.8 ns of margin at that
crossing; the 10 ns step, not the circuit, fails to carry the latch through its regeneration within d0's pulse.
slowramp at 10 ns at the same crossing gave no settled period for the same reason (54 of the 67 rises of Q after
the ramp lasted 4 ns), while its 5 ns and 20 ns runs there agree. startup and powerup therefore keep 5 ns, and the
step study runs at crossings as well (make step-study CONFIG=crossings/crossings.toml): a step is not taken where it
disagrees at a crossing where it was run.

**slowramp's 20 ns step stopped agreeing once J's capacitor changed.** The step study's slowramp runs were made
before J's capacitor went from 4 x 4 to 3 x 3 um, and 20 ns then agreed at every corner. The clean-clone run after
the change counted 25 clean cycles at ff_hot, one osc period 2.93 us long (half a period) about 25 periods after
the ramp, against 52 in a 5 ns run of the same circuit, which has no such period; rerun at both steps, the study
gave the same. It is the latch's fall-back of the entries above, so slowramp keeps 5 ns, 332 to 364 s a corner. The
other runs made before that change (lowrun at every step, powerup, handover and system at tt) were not repeated;
lowrun's counts at 100 ns in the clean-clone run (33, 26 and 45 at tt, ss_cold and ff_hot) are within one of its
5 ns counts in the last whole run before the change (33, 26 and 46).

**The longest deck ran over 6 minutes at 5 ns, and device bypass moved the frequency.** slowramp at 5 ns took 336 to
375 s a corner in a clean-clone run, against 6 minutes a job, and its 20 ns step is ruled out above. ngspice 45 here
solves with Sparse 1.3 unless a deck asks for KLU. Run side by side at ff_hot, the deck took 416 s with Sparse 1.3,
381 s with KLU, 338 s with device bypass and 302 s with both. Bypass kept the counts of clean cycles within one but
moved every frequency by about 1% (tt 141.20 to 139.89 kHz, ss_cold 116.42 to 114.92, ff_hot 173.89 to 172.15,
ff_hot_lv 134.00 to 132.62). Bypass reuses a device's last evaluation where its voltages moved by less than the
tolerances; which devices carry the shift was not traced. A 1% shift in a frequency that the trim sets to 3% is not
a numerical detail, so bypass was not taken. KLU gave the same counts (41, 34, 52 and 40 clean cycles at tt, ss_cold, ff_hot and ff_hot_lv) and
frequencies within 0.06% of Sparse 1.3, so slowramp takes it. powerup, the next longest deck, gave with KLU the
same counts (41, 34, 51, 40) and frequencies within 0.05%, in 7 to 10% less time, and takes it too. The other decks
keep the default solver; noise must, since KLU breaks .noise.

**KLU moved the model bench's fits by more than the step study's tolerance.** Run with KLU at tt and ff_hot, the
model bench's transistor periods moved by 0.01 to 0.04% and its fitted control delays, about 10 to 16 ns taken at
a 5 ns step, by up to 1.5%, so the worst period error over the codes moved from 1.434 to 1.440% at tt and from
2.392 to 2.436% at ff_hot, against a tolerance of 0.2% of the value (0.003 and 0.005). The model bench keeps Sparse
1.3.

**The qualifier bench spent its time in the model's 5 ns ramp steps.** Icarus took 112 s for the qualifier's
testbench alone (257 s in the clean-clone run), and 11 s with the model's step at 50 ns, so the time was the
model's integration of each ramp in 5 ns steps over about 15 ms of three corners. The ramp is integrated in steps
only while the reference's share of its current rises; once it is within 1e-6 of one, the ramp is a straight line,
and the model now waits for the decision level at once, or for a change of en, range, the code, the supply or the
temperature, whichever comes first. The testbench then took 13 s with the same figures (failures 0,
late_stops_osc_held_high 3, unknown_outputs 0) and the same messages, its event times 40 ns earlier after 9.5 to
15 ms; the model bench at tt gave all 46 of its figures unchanged.

**Two first cuts of the model's straight ramp failed in Icarus.** Waiting in a fork of the delay and the events,
joined with join_any and ended with disable fork, grew vvp to 24 GB in five minutes and the kernel killed it (the
forked threads are the likely cause; it was not traced further). The model now schedules a wake-up as a delayed
assignment of a count and waits on it with the events, with no forked thread, and runs the testbench in 13 s. The next cut hung at one time step: a wait that rounds below Icarus's 1 ps resolution wakes at
once with the level unchanged, and the loop never advanced; the level is now set to the decision level whenever
the scheduled wake-up itself ends the wait.

**trimgap stepped through the codes in a transient to read a DC current.** The bench counted the trim inputs
through the 64 codes one every 4 us from 120 us, at 5 ns, about 19 s a sample in a clean-clone run, and read the
current at the end of each code's span; at 10 ns its gap moved by 4.2 tolerances. The row asks for the copy ratio at DC, so the bench is now a DC sweep of a source
that holds the code as a voltage, each trim input its bit of it; each point starts from the last one's solution,
and in all 31 runs below the first operating point found the running reference (a code without current fails
the measurement). At
tt without mismatch it gives a gap of 1.559% and a largest step of 1.559% (1.592 and 1.621% from the transient) and
47.045 nA at the nominal code (47.056 nA); over the 30 samples the worst gap and step are 1.949% (1.962%); the
planted swapped trim switches give a step of 4.90% against 3%. The 30 samples took 62 CPU-seconds in all. The step
table's trimgap runs are of the transient bench.

<!-- The step table is written by scripts/step_study.py (make step-study). Do not edit it by hand. -->

| bench | step | tt | ss_cold | ff_hot | ff_hot_lv | agrees |
|---|---|---|---|---|---|---|
| drift | 5 ns | 5 ns run, 207 s |  |  |  |  |
| drift | 10 ns | low_pct 0.98, 151 s |  |  |  | yes (chosen) |
| freq | 5 ns | 5 ns run, 96 s | 5 ns run, 90 s | 5 ns run, 98 s |  | (chosen) |
| freq | 10 ns | ratio 0.52, 49 s | ratio 0.22, 49 s | ratio 3.52, 44 s |  | no |
| freq | 20 ns | ratio 1.10, 28 s | ratio 2.20, 29 s | ratio 2.41, 24 s |  | no |
| handover | 5 ns | 5 ns run, 238 s |  |  |  | (chosen) |
| handover | 10 ns | margin_ns 1.14, 271 s |  |  |  | no |
| handover | 20 ns | margin_ns (no value) no value, 338 s |  |  |  | no |
| handover | 50 ns | margin_ns (no value) no value, 203 s |  |  |  | no |
| handover | 100 ns | margin_ns (no value) no value, 178 s |  |  |  | no |
| lowrun | 5 ns | 5 ns run, 365 s | 5 ns run, 289 s | 5 ns run, 276 s | 5 ns run, 228 s |  |
| lowrun | 10 ns | clean_cycles 0.00, 237 s |  |  | clean_cycles 0.00, 126 s | not run at every corner |
| lowrun | 20 ns | clean_cycles 0.00, 74 s | clean_cycles 0.00, 71 s | clean_cycles 1.00, 78 s | clean_cycles 1.00, 60 s | yes |
| lowrun | 50 ns | clean_cycles 0.00, 32 s | clean_cycles 0.00, 27 s | clean_cycles 1.00, 40 s |  | yes |
| lowrun | 100 ns | clean_cycles 0.00, 19 s | clean_cycles 0.00, 15 s | clean_cycles 1.00, 21 s | clean_cycles 1.00, 15 s | yes (chosen) |
| mc | 5 ns | 5 ns run, 23 s |  |  |  |  |
| mc | 10 ns | f_high_khz 0.92, 13 s |  |  |  | yes (chosen) |
| mc | 20 ns | f_high_khz 3.14, 8 s |  |  |  | no |
| mc | 50 ns | f_high_khz 1.28, 5 s |  |  |  | no |
| mc | 100 ns | f_high_khz 7.26, 4 s |  |  |  | no |
| noise | 5 ns | 5 ns run, 91 s | 5 ns run, 100 s | 5 ns run, 92 s |  | (chosen) |
| noise | 20 ns | current_noise_share_resistors (no value) no value, 37 s | current_noise_share_resistors 0.00, 39 s | current_noise_share_resistors 0.00, 37 s |  | no |
| noise | 50 ns | current_noise_share_resistors 0.00, 26 s | current_noise_share_resistors (no value) no value, 33 s | current_noise_share_resistors (no value) no value, 29 s |  | no |
| powerdown | 5 ns | 5 ns run, 26 s | 5 ns run, 24 s | 5 ns run, 23 s |  | (chosen) |
| powerdown | 20 ns | i_na 1.24, 7 s | i_na 3.79, 8 s | i_na 2.00, 9 s |  | no |
| powerdown | 50 ns | i_na 0.74, 4 s | i_na 0.08, 5 s | i_na 1.40, 5 s |  | no |
| powerup | 5 ns | 5 ns run, 175 s | 5 ns run, 221 s | 5 ns run, 240 s | 5 ns run, 168 s | (chosen) |
| powerup | 10 ns | clean_cycles 0.00, 91 s | clean_cycles 0.00, 180 s | clean_cycles 1.00, 209 s | clean_cycles 36.00, 90 s | no |
| powerup | 20 ns | clean_cycles 1.00, 49 s | clean_cycles 1.00, 58 s | clean_cycles 2.00, 47 s | clean_cycles 1.00, 50 s | no |
| powerup | 50 ns | clean_cycles 0.00, 32 s | clean_cycles 0.00, 34 s | clean_cycles 37.00, 50 s |  | no |
| powerup | 100 ns | clean_cycles (no value) no value, 27 s | clean_cycles 0.00, 23 s | clean_cycles 1.00, 77 s | clean_cycles 0.00, 24 s | no |
| refstart | 5 ns | 5 ns run, 103 s | 5 ns run, 96 s | 5 ns run, 92 s | 5 ns run, 83 s |  |
| refstart | 10 ns |  |  |  | t_us 0.12, 45 s | not run at every corner |
| refstart | 20 ns | collapse_us 0.11, 28 s | t_us 0.16, 26 s | t_us 0.96, 24 s | t_us 0.41, 26 s | yes (chosen) |
| refstart | 50 ns | t_us 0.75, 15 s | t_us 0.61, 14 s | collapse_us 1.02, 11 s |  | no |
| refstart | 100 ns | t_us 1.23, 5 s | t_us 1.08, 6 s | collapse_us 2.30, 5 s | t_us 1.06, 6 s | no |
| slowramp | 5 ns | 5 ns run, 350 s | 5 ns run, 332 s | 5 ns run, 364 s | 5 ns run, 358 s | (chosen) |
| slowramp | 10 ns | clean_cycles 1.00, 378 s |  |  | clean_cycles (no value) no value, 214 s | no |
| slowramp | 20 ns | clean_cycles 0.00, 117 s | clean_cycles 0.00, 106 s | clean_cycles 27.00, 127 s | clean_cycles 1.00, 126 s | no |
| slowramp | 50 ns | clean_cycles 1.00, 100 s | clean_cycles 0.00, 66 s | clean_cycles 7.00, 141 s |  | no |
| slowramp | 100 ns | clean_cycles 1.00, 74 s | clean_cycles 1.00, 50 s | clean_cycles 1.00, 134 s | clean_cycles 1.00, 69 s | yes |
| startup | 5 ns | 5 ns run, 63 s | 5 ns run, 65 s | 5 ns run, 65 s | 5 ns run, 57 s | (chosen) |
| startup | 10 ns | f_khz 0.47, 42 s | f_khz 0.76, 40 s | t_settle_us 0.23, 35 s | clean_cycles (no value) no value, 36 s | no |
| startup | 20 ns | f_khz 4.89, 24 s | f_khz 1.06, 27 s | f_khz 5.60, 21 s | f_khz 4.42, 18 s | no |
| startup | 100 ns |  |  |  | f_khz 8.81, 10 s | no |
| supply | 5 ns | 5 ns run, 196 s |  |  |  | (chosen) |
| supply | 10 ns | high_pct (no value) no value, 145 s |  |  |  | no |
| system | 5 ns | 5 ns run, 298 s | 5 ns run, 77 s | 5 ns run, 71 s |  |  |
| system | 10 ns | stop_periods 0.00, 195 s |  |  |  | not run at every corner |
| system | 20 ns | stop_periods 0.07, 138 s | stop_periods 0.28, 43 s | stop_periods 0.98, 31 s |  | yes (chosen) |
| system | 50 ns | stop_periods 5.27, 46 s |  |  |  | no |
| system | 100 ns | bad_pulses (no value) no value, 51 s |  |  |  | no |
| trimgap | 5 ns | 5 ns run, 21 s |  |  |  | (chosen) |
| trimgap | 10 ns | gap_pct 4.17, 9 s |  |  |  | no |
| trimgap | 20 ns | step_max_pct 2.93, 7 s |  |  |  | no |
| trimgap | 50 ns | gap_pct 3.29, 4 s |  |  |  | no |
| trimgap | 100 ns | step_max_pct 1.69, 3 s |  |  |  | no |

<!-- End of the step table. -->
