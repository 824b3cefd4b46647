Design review
=============

The plan was reviewed by reading it against the specification before any design work, and the faults below were
fixed in the plan. A second reading of the plan added three more cases (13 to 15), and a reading of the drawn
core, the qualifier in the loop and the model added five (16 to 20). A review of the signed-off design, which read
its cells and waveforms and simulated cases that the benches did not run, added seven (21 to 26, 30 to 32 in
part), a reading of the plan for the parts beyond the specification added 27 to 32, and a reading of the landed
hand-over, start-up, stop and trim work and of the plan for CI time added 33 to 37, 40 and 41 (38, 39 and 42 belong
to the drawn bias and mirror, and are not in this table until those blocks are drawn). Each row names
the test or run that covers it in this project; a row marked "not yet built" names the part that will bring its
fix and test.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 30

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - 1
     - With the lower trigger of the slow low-range ramp and a fixed decision time, 2.5 pF of range capacitor gives
       a ratio of about 6.1 to 6.8, below the 6.8 minimum.
     - high
     - The range capacitor is built from whole MIM units and its count is set from a tt run of the freq bench for a
       ratio of 8.0.
     - freq at every corner on the extracted core (row ratio), and the decision bench of the drawn core, which
       measures Vtrig + dV at both slews (row decision at the high range's slew). The model bench takes the
       decision level of each range at its own slew.
   * - 2
     - The PMOS diode of the reference stands on M2 above Vgs(M1). At ss_cold the stack needs 1.5 to 1.7 V of a
       1.6 V supply, so M2 falls into triode and the current follows the supply.
     - high
     - Wide diode (W/L 27) and M1 in weak inversion. At ss_cold the stack is 1.35 V plus the margin of M2.
     - refstart and startup at ss_cold, supply at tt (1.6 V point). The saturation margins of M2 and the mirror
       devices are printed by the refstart bench.
   * - 3
     - A qualifier that counts edges from en releases clk_out after about 11 clean cycles, and a clear clocked by
       osc never happens while en is low.
     - high
     - Asynchronous clear on en low, released through two osc flops, K discarded edges and then 16 counted.
     - The reset test of the qual bench (row qualifier_reset), and the logic fault gate_register_without_clear,
       which it catches. The startup bench already prints the edges before settling (settle_edges).
   * - 4
     - The supply-ramp case of refstart had no time origin and could pass with a dead start-up branch.
     - high
     - Timed from the moment vdd reaches its final value, clipped at zero, and no value if the current never
       stays within 5%.
     - refstart at every corner, and the measurement tests with a ramp case timed from the ramp end and a current
       that never starts.
   * - 5
     - The qualifier's standby leakage is in no row, and ten flops at ff and 70 C exceed 5 nA on their own.
     - high
     - The powerdown row holds the macro's supply. The datasheet states the qualifier's leakage beside it.
     - The flow bench prints the qualifier's leakage from five Liberty files, and the datasheet's standby table
       sets it beside the macro's power-down current.
   * - 6
     - The period left out about 50 fF of node parasitics, so tt ran at 123 to 134 kHz and ss_cold below the
       110 kHz stretch floor.
     - medium
     - The fixed MIM is sized with the Mn gate, junctions and wire loads counted, and tt is centred near 141 kHz.
     - freq at ss_cold and ff_hot on the extracted core (row f_high, stretch). The drawn wiring on vck came to
       about 27 fF, and the reference resistor was shortened to centre tt at 141 kHz again.
   * - 7
     - The phase-change order was open, so the mirror output could float or dump charge into the next ramp.
     - medium
     - The drivers reset the fired phase first, then close the new switch, then open the old one, and last
       release the new phase, all from the one latch output and its delayed copies.
     - startup at ss_cold and ff_hot, supply at tt.
   * - 8
     - The decision term grows with temperature in the same direction as the resistor, which exceeds 12% unless
       the tracking term is negative.
     - medium
     - M1's current density is chosen near that of the thyristor NMOS at firing.
     - drift at tt in both ranges, and the model bench's block runs, which take the decision level at 0 or 70 C
       beside each corner's own temperature.
   * - 9
     - Figures that pass by sign or truncation: a negative supply current, a signed model error, an oscillator
       that stops before the end of the run.
     - medium
     - powerdown and power average the delivered current and give no value if it is negative. The period script
       needs a full-swing edge within two periods of the end of the run.
     - Measurement tests with a reversed current and a stopped waveform. The model's period error is a magnitude, and its
       tests pick the larger of two errors of either sign in both orders.
   * - 10
     - About 170 fF switches each period and the thyristor fights its reset, so the power budget was low.
     - medium
     - Switched capacitance counted node by node, and the reset overlap bounded.
     - power at tt, with the supply current split by block.
   * - 11
     - The mismatch samples and the faults make the sign-off run about 50 CPU-minutes, not 30.
     - medium
     - Faults aim at short benches and the benches run in parallel.
     - The whole sign-off run in CI, timed.
   * - 12
     - The crossing list named ff at 0 C instead of fast and hot at low supply.
     - medium
     - Crossings are ss at 0 C at both supply ends, ff at 70 C and 1.6 V, sf and fs, and passives against
       transistors.
     - ``make crossings`` runs the shortest bench of each block at the seven crossings from a configuration
       outside CI. The results, misses included, are recorded in the crossing table.
   * - 13
     - With en tied high while the supply ramps, both thyristors can wake fired. Drivers taken from both outputs
       of a NOR latch then hold neither phase in reset, and the oscillator never starts.
     - high
     - Every driver is taken from the one latch output and its delayed copies, so one phase is always in reset.
     - powerup bench at every corner (row powerup): a 1 ms supply ramp with en tied high and every node from 0 V
       must give settled oscillation.
   * - 14
     - With en tied high at power-up, the qualifier is never cleared and can release clk_out before 16 clean
       cycles.
     - high
     - The qualifier gets a power-on reset input, and it is cleared while that is active or en is low.
     - The reset test of the qual bench (row qualifier_reset), and the logic fault gate_register_without_clear,
       which it catches. Its bench must start with en high from time zero.
   * - 15
     - Rows required on the extracted core can pass on a schematic core without its wire loads, and the layout's
       wiring moves the ratio.
     - high
     - The layout key belongs to the cell, so every bench of the macro's configuration simulates the extracted
       cw_core, built in the same run, while the other cells stay schematic with their estimated loads.
     - Every bench of the macro's configuration, power, powerdown and mc included, and the source column of the
       results table.
   * - 16
     - The qualifier never runs with the transistors, and the count of discarded edges K is held by no row once the
       core is extracted.
     - high
     - A system bench runs cedwake_qual through d_cosim with the whole circuit, and a row holds the edges before
       settling at or below K/2 at every corner.
     - The system bench (rows system_qualified and system_pulses) at tt, ss_cold and ff_hot, with one range change
       each way at tt, and the row settle_edges on the startup bench at every corner.
   * - 17
     - Once cw_core has its layout key, a fault that patches its schematic no longer reaches the simulation.
     - high
     - Circuit faults patch cells that stay schematic. A slip in the core is a patch to the layout script, which the
       fault's build step redraws.
     - The circuit fault (a reference resistor segment wired to vss, caught by row function_freq_tt) and the
       layout fault (a range switch gate drawn to the reset track, caught by LVS).
   * - 18
     - An odd count of range units cannot centre on an even array, and equal counts in every row and column are
       impossible with three fixed units a phase.
     - medium
     - The two range sets share one centroid within a tenth of a pitch of the array's centre, the fixed sets share
       one, and row and column counts differ by at most one.
     - The layout script prints the centroids and counts and stops where a rule is broken, in every build. LVS
       counts the units of each net.
   * - 19
     - A capacitance summed from the netlist misses 3 to 6% of the node, so a model built on it misses 3%.
     - medium
     - The model's block runs charge the extracted core from the mirror with the top level's wire loads.
     - The model bench (row model) at tt, ss_cold and ff_hot prints the block run's slope beside the whole
       circuit's for each range. They agree within 0.4%.
   * - 20
     - The reset test cannot see a gate register left out of the clear.
     - medium
     - The reset test also holds por_n low with en high while osc toggles, at both osc levels.
     - The reset test of the qual bench (row qualifier_reset), and the logic fault gate_register_without_clear,
       which it catches.
   * - 21
     - The latch is set by a pulse that the reset it triggers cuts short: r0n fell straight from Q, so the fired
       thyristor was reset before the NOR latch had regenerated, and in the low range at ff_hot the latch was left
       half way (Q 0.77 V, QB 0.75 V) with osc stopped.
     - high
     - Every reset and delay tap takes one regenerated copy of Q (a Schmitt trigger and an inverter), so d stays
       asserted until the latch has switched fully; the order of the drivers is kept.
     - The handover bench (row handover, at least 1 ns from Q crossing 90% of the supply to the peak of the fired
       d) in both ranges at tt, ss_cold and ff_hot and at the crossings; lowrun and slowramp (rows lowrun and
       slowramp) at every corner; the circuit fault reset_from_raw_q, which the handover row catches.
   * - 22
     - The start-up kick collapses the reference: at ff_hot the charge of pb lifts M1's gate to 0.51 V (final
       0.362 V), the loop falls back to 12 to 17 nA for several microseconds, and the collapse guard's restart
       overshoots to several times the final current.
     - medium
     - The kick is gone. In power-down pc sits at vss and pb at vdd, so en moves no large gate; a tie from pb
       through a diode to b starts the loop and stops pulling one threshold above b. The tie and the hold of pc at
       vss end on the loop's own two branch currents: each holds while a 1/40 copy of the mirror current exceeds
       a quarter-size replica of M1, and the tie outlasts the release of pc by 24 to 28 us, so it catches the
       coupling of that release. A 0.6 pF capacitor on b keeps M2's gate from outrunning M1's gate during the
       regeneration. The peak is 1.30 (tt), 1.34 (ss_cold) and 1.22 (ff_hot), and 1.17 to 1.39 at the crossings;
       the earlier attempts are kept in doc/attempts.
     - refstart at every corner (rows refstart and refstart_overshoot, which prints the peak over the final
       current in both cases) and at the crossings, which now hold ff at 0 C at 1.6 V and 2.0 V.
   * - 23
     - Stopping the clock can cut the last clk_out pulse to 1 to 2 ns.
     - medium
     - cedwake_qual takes the system's request en_req and drives the macro's en as en_req OR gate. A request
       while osc is high leaves the gate open until osc falls, so the gate closes on that edge and en falls
       after it; a request while the gate is closed lowers en at once.
     - The system bench stops the clock 300 ns after an osc rise at every corner (rows system_pulses, 0 bad
       pulses, and system_stop, en falling 0.45 to 0.46 periods after the request). The qualifier bench stops
       it while osc is high, while it is low, during start-up, during a range change, with the request taken
       back and with por_n falling, at its three corners (row qualifier_bench). The planted fault
       en_straight_from_request, which lowers en straight from the request, is caught by qualifier_bench; run
       by hand at tt, the system bench gives it one bad pulse as well.
   * - 24
     - The qualifier's standby is known only between the -40 C and 100 C Liberty files.
     - medium
     - The flow bench writes the routed block with OpenROAD's write_cdl and simulates its supply current in
       ngspice with the kit's sky130_fd_sc_hd cell netlists at each corner's own process, supply and temperature,
       with en_req low. The datasheet's standby table gives the macro, the qualifier and their total. The total
       at ff_hot (about 26 nA) is over the macro's 5 nA power-down limit, as the datasheet says; switching the
       qualifier's rail off comes with the header.
     - The flow bench's figures standby_ss_cold_na, standby_tt_na and standby_ff_hot_na (0.029, 0.180 and
       25.8 nA), and the datasheet's standby table.
   * - 25
     - With a 5 ns step the whole firing at ff_hot falls inside one step, so the hand-over order was not resolved.
     - medium
     - The hand-over is measured at a step of 50 ps or less around each transition, and each order margin of the
       drivers is a figure.
     - The handover bench (row handover), which prints reset_to_close, close_to_open and open_to_release beside
       the margin at every corner.
   * - 26
     - Sizing comments disagreed with the netlist (the s0n load, the r1n load, the vck reset's node and times).
     - low
     - The comments of cw_ctl and cw_core were corrected, with the figures of the handover bench.
     - Reading the cells.
   * - 27
     - A header switched by en cannot turn back on, and on restart nothing clears the qualifier's flops.
     - high
     - Not yet built: the header of the qualifier's rail, switched by en_req OR en on the always-on rail, with the
       clear held by the rail's power-good ANDed with por_n.
     - Not yet built; it comes with the header and the drawn top cell.
   * - 28
     - Plain binary groups of small trim units fail at the carries.
     - high
     - The copy and the reference diodes are built of one unit of W/L 1/2.4 (2.4 um2, about 7.5% current sigma
       in the kit's mismatch model), 64 units to a reference diode, so one unit is a step of 1.56%. A base of 45
       units is always on and six groups of 1, 2, 3, 6, 11 and 21 units carry weights below binary, so that at
       every carry the next group's step over all the groups below it (1 to -2 units) plus three sigma of its
       error stays below 1.5 units, the 2.4% budget.
     - The trimgap bench (rows trim_gap and trim_step): the copy ratio of every code at DC over 30 fixed-seed
       mismatch samples at tt. The planted fault trim_switches_swapped is caught by trim_step.
   * - 29
     - Drawing the top cell takes the wiring between blocks out of the model's block runs, and leaves no schematic
       cell for circuit faults.
     - medium
     - Not yet built: the drawn top cell.
     - Not yet built; it comes with cw_iref, cw_mirror, cw_ctl and the top cell drawn.
   * - 30
     - A hand-over margin taken at d's half-supply crossing has no value in the low range, where d never reaches
       half the supply at ff_hot.
     - medium
     - The margin runs from Q crossing 90% (10% falling) to the peak of the fired d, where its reset turns it
       down, and d's peak is printed beside it.
     - The handover row in both ranges at every corner; d's peak in the low range at ff_hot is printed.
   * - 31
     - A stop can wait for ever when osc has stopped with the gate open.
     - medium
     - The gate's asynchronous clear is asserted while en_req and osc are both low, so with osc stopped low the
       gate closes and en falls at once. With osc stuck high the qualifier cannot time the pulse and waits for
       its falling edge or for por_n.
     - The qualifier bench holds osc low with the gate open for one period and then requests a stop: en falls
       at once at every corner. It also holds osc high: en stays high past one period there, which the bench
       prints apart as late_stops_osc_held_high (3, one a corner) and signoff/pending lists as not met.
   * - 32
     - A part trimmed to 140 kHz at 25 C misses the high range's +-4% at the corners' own conditions.
     - medium
     - The trim target is 140.7 kHz at 25 C and 1.8 V, which centres the factors that the trim bench measured
       from the trim point to ff_hot's and ss_cold's own conditions (0.974 and 1.017). The low range has its own
       budget of +-7%.
     - The trim bench at every corner (rows trim_point, trim_corner and trim_corner_low), and the same bench and
       rows at the crossings of `make crossings`.
   * - 33
     - The model misses 3% at a trim code that a part can be set to: 3.29% at ff_hot with code 63, while only the
       nominal code's error was a row.
     - medium
     - The model's slew-dependent terms, the decision level and the control's delay against I/C, are taken from
       block runs at codes 0, 26 and 63, each at the code where it is used. The whole-circuit runs at the end
       codes start from en and print their settling time and edges before settling as well.
     - The model bench at every corner (project row model_codes: the worst of codes 0, 26 and 63, worse range,
       at most 3%, beside the locked row at the nominal code).
   * - 34
     - The start-up comparison copies Xpk and Xpk1 draw 2.6 nA at ff_hot once started, against a budget below
       1 nA.
     - low
     - Copies of W/L 1/4.5 and replicas of W/L 1/4, a third of their old sizes, so that the ten-to-one comparison
       keeps its ratio; J1's and J's MIM capacitors cut to 1.2 and 3 um square so that the hold timing stays
       close to what it was.
     - The refstart bench at every corner (project row refstart_copies, at most 1 nA, beside the overshoot,
       settling and collapse rows), and refstart at the nine crossings of `make crossings`.
   * - 35
     - A collapsed reference (a and b at vss, pb at vdd, en high) restarts only about 440 us later at ss_cold,
       against the 200 us start-up limit.
     - low
     - Four changes to the collapse guard were simulated (doc/attempts, refstart_collapse 1 to 4); none met the
       limit at ss_cold without breaking the guard's leakage budget in the running loop at ff_hot, and the guard
       is unchanged.
     - The refstart bench forces the collapse through kit transistors driven by the bench at 150 us, at every
       corner (project row refstart_collapse, at most 200 us). It is not met at ss_cold (469 us) and stands in
       the pending list with its four attempts.
   * - 36
     - A comment in cw_mirror says that the copy cascode's larger Vsg at the highest code widens the units' Vsd,
       where it takes about 13 mV off it.
     - low
     - The comment is corrected.
     - Reading the cell.
   * - 37
     - A trim search that picks the code by unit count misses at ss_cold and ff_hot, because frequency is not
       proportional to the unit count.
     - high
     - The trim bench simulates the nominal code and the code that its frequency predicts, corrects the prediction
       from the measured local slope, and adds neighbours until two simulated codes one unit apart bracket the
       target; it fails if its pick lies at the edge of the codes that it simulated.
     - The trim rows at every corner, and `make trim-sweep`, which runs all 64 codes at each corner and asserts
       that the search picks a code of the same unit count (doc/trim_sweep.md, with the run that made it).
   * - 40
     - A budget in CPU-minutes alone does not hold CI within 30 minutes, because signoff runs the spec phase, then
       the fault phase, and one long job sets a phase's end.
     - medium
     - Each phase has its own CPU budget and no job may run over 6 minutes on an unloaded machine; the step of each
       bench is set by the step study, sweeps run one point a run, and each fault aims at the shortest bench that
       catches it (reset_from_raw_q at handover_first).
     - The clean-clone run of .ci/run, with each phase's time and its longest jobs in the README's notes on CI. In
       the run of 63a56b6 the fault phase, cw_core and the whole run (22 min 44 s) met their budgets; the spec
       phase took 120.3 CPU-minutes and slowramp 367 to 400 s a corner, both over, and both stand in the pending
       list.
   * - 41
     - A time step shown at one corner against a tenth of the loosest margin proves little where a figure sits at
       its limit at another corner.
     - low
     - The step of a bench is the largest at which every judged figure agrees with a 5 ns run within the smaller
       of a tenth of its margin and 0.2% of its value (one count for a count), at every corner where a row judges
       it.
     - The step table in the design notes ("CI time"), written by scripts/step_study.py from doc/step_study.csv.
