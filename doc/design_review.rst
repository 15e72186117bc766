Design review
=============

This table keeps the findings of the design review that the plan went through before any design work. Each finding is a failing case worked through against the plan, with the fix that the plan took and the test or run that covers it. A finding whose part is not built yet is marked open, and its part stands in signoff/pending.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - pdngen inserts no switch that spans one row (PDN-0223, only a warning), so the block has no kimira__hdr_1.
     - high
     - The netlist instantiates both headers, placed FIXED under the KAPWR straps. The block flow fails on PDN-0223.
     - open: the routed block (doc/block.rst) has no header yet and uses the platform's PDN, so it does not prepare this fix
   * - 2
     - pdngen joins the always-on straps only to switches that it inserted, so KAPWR and the island taps' VPB stay open.
     - high
     - The block's own PDN script draws the KAPWR straps and via stacks with the OpenDB API.
     - closed for the flops' KAPWR pins: block/kapwr_strips.tcl, run after pdngen, draws a met2 strip along every row and a via stack to the VDD strap on met4, and ``signoff run`` (routed lvs and drc) passes on the block with the nine flops (doc/block.rst). KAPWR stays joined to VDD, so LVS cannot yet tell it from VPWR, and the taps' VPB pins wait for the island
   * - 3
     - The stock flow removes kimira__hdr_2 and kimira__aobuf_1 and puts kit buffers on the switched rail in SAVE, CLK and SLEEP.
     - high
     - set_dont_touch on those cells and nets, DONT_BUFFER_PORTS = 1, GPL_TIMING_DRIVEN = 0, no clock tree on CLK. A dont_touch instance is skipped by global_connect (ODB-0383, only a warning), so its supply pins must be joined before it is marked.
     - partly: block/keep_cells.tcl joins the supply pins of every Kimira instance (KAPWR included), then sets dont_touch on it, on the adders' signal nets and on SAVE before floorplan. Without the first step the adders' supplies stayed open and signoff's routed lvs failed. Both header switches and SLEEP are kept too, and SAVE reaches the nine flops through one kimira__aobuf_1 (save_buffer) and no other buffer, with the buffer and both of its nets dont_touch. CTS stops on a dont_touch flop (ODB-0370), so block/release_flops.tcl clears the mark for CTS and keep_cells.tcl sets it again afterwards. CLK still gets a clock tree, and the always-on buffers of CLK and SLEEP, DONT_BUFFER_PORTS, GPL_TIMING_DRIVEN = 0 and no clock tree on CLK wait for the island
   * - 4
     - The platform's TAP_CELL_NAME puts tapvpwrvgnd_1 on the island and joins KAPWR to VPWR through the well.
     - high
     - The design's own TAPCELL_TCL places tapvgnd_1 under the KAPWR straps.
     - open: the block still takes the platform's tapvpwrvgnd_1, which is right while it has no island
   * - 5
     - A switch sized at ss misses its droop limit at tt, and twice the width gives 0.52 times the droop.
     - high
     - Each switch is sized on its own at tt with 10% margin (W2 about 2.2 W1).
     - closed: kimira.study.switchsize measures every finger count on the extracted switch at tt and ss and takes the fewest fingers within 4.5% and 2.25% at the worse corner, which is tt for every count (doc/switch_sweep.csv). It chose 9 and 18 fingers, 2.0 times W1 and not 2.2, because the ring speeds up less than the review's probes assumed. The switch bench holds both at tt and ss in ``signoff run`` (doc/results.rst)
   * - 6
     - A 0.735 um output nfet split at the 0.65 um limit gives fingers of 0.3675 um, which have no model bin.
     - high
     - kimira/sizing.py raises each finger to 0.42 um after the split.
     - fixed: tests/test_sizing.py (test_split_at_limits at 0.735 um and just below and above each limit, test_finger_below_bin_is_raised, test_finger_below_bin_stops_ngspice)
   * - 7
     - SAVE setup and hold against one CLK edge contradict the flop's function CLK&!SAVE.
     - high
     - SAVE gets a rising window and a falling window, each found by bisection on whether Q captures.
     - fixed: the SAVE tables of the flop's Liberty (doc/results.rst), which ``signoff run`` (liberty, arcs) passes at tt and ss except the setup_rising fall_constraint of case S1 (a tool row in signoff/pending), and tests/test_flop.py (test_search_finds_the_same_edge_in_either_sense, test_narrow_takes_the_pair_around_the_edge_in_any_order, test_bracket_that_never_flips_names_the_cell_table_and_point)
   * - 8
     - One ngspice process per arc does not fit the CI budget.
     - high
     - One process per cell and corner, side states and loads as parallel copies, constraint searches of fixed count.
     - fixed, with a change: one process per cell and corner, but one copy a transient, because a transient of many copies steps through every copy's edges (row M4). ``make char`` with the flop took 289 s on 8 cores at commit 21a4a9d. On 2 cores (``taskset -c 0,1``) it took 655 s at the same commit, against 20 minutes.
   * - 9
     - With SLEEP high the island holds its charge for about a millisecond, so a bench judges retention on a live island.
     - high
     - Benches pull VVDD to 0 V through a bench-only switch and judge retention below 0.1 V. The fault slave_on_vpwr must fail.
     - fixed for the flop: the retention bench (benches/retention.sp) pulls VPWR to 0 V with a 1 ns time constant and judges only below 0.1 V, and ``signoff run`` passes flop_retention at tt and ss and catches slave_on_vpwr by it. The fault showed that Q alone cannot tell a slave on VPWR, whose nodes keep enough charge to wake up in their old state, so held also requires both slave nodes at their rails (doc/results.rst). tests/test_retention.py covers the 0.1 V point, each lost value and the fault's run. For the ring structures, both ring benches hold VVDD at 0 V through a bench-only 1 kohm until 2.4 ns, start every wake-up from there, and fail a run unless VVDD is below 0.1 V as SLEEP falls (kimira.benches.ring; tests/test_ringbench.py, test_island_down_before_the_edge at 0.099 and 0.101 V). VVDD was at most 12.4 mV then in every run at tt and ss. The capture bench waits for the island
   * - 10
     - The clock-pin bound is dfxtp_1's Liberty value, which a charge-over-swing bench does not reproduce.
     - medium
     - The clkpin bench runs on both flops' extracted netlists, and the ratio is a stretch row.
     - fixed: the clkpin bench in ``signoff run`` at tt and ss, its reading in tests/test_clkpin.py, and ``make clkcheck`` against a hand sum of the CLK gates and wiring
   * - 11
     - The wake-up figure was undefined between VVDD at 90% and the first full swing of OUT.
     - medium
     - wake is SLEEP at 50% to VVDD at 90%, from VVDD = 0, and osc_start is reported apart.
     - fixed: the ring benches take wake from SLEEP falling through 50% to VVDD's last rise through 90% before the measured cycle, from VVDD below 0.1 V, and osc_start from SLEEP falling to the end of OUT's first full cycle after EN rises. Both rings give both at tt and ss in ``signoff run`` (Results, section Ring oscillators); the mirror ring behind kimira__hdr_1 at tt wakes in 3.35 ns and finishes its first cycle 23.7 ns after SLEEP falls. tests/test_ringbench.py reads both from the tt fixture by hand and holds wake just inside and just past 5 ns
   * - 12
     - The x1 output stage was fixed at a fan-out of 4 with no study.
     - medium
     - The output inverter is swept on the 15-stage ring. Since the per-stage sizing it is swept with the carry strength, on netlists with estimated parasitics (row 19).
     - fixed: kimira.study.ringsweep chose carry strength 1 and fan-out 3 (doc/sizing.rst), tests/test_ringsweep.py (the test_choice and test_tie cases)
   * - 13
     - The capture register had eight flops in one place and nine in another.
     - low
     - Nine flops: eight sums and the carry.
     - open: capture register not built

Second review
-------------

These cases were found by reading the plan, before any of their parts was built, so no simulation could show them. Each rule below is written into the part's description in doc/cells.rst. Each case is marked fixed for the parts that are built, and the parts still to come stand in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - A SAVE released by one falling CLK edge that arrives after the next rising edge is checked only against falling edges, so the flop captures a D that changed after its hold, with no timing violation.
     - high
     - A falling SAVE is constrained by a setup to the rising CLK edge (a fall_constraint table) and keeps its hold to the falling edge. SAVE must be launched from a falling CLK edge.
     - fixed in the Liberty: SAVE's setup_rising fall_constraint and hold_falling fall_constraint, and doc/results.rst says that SAVE must be launched from a falling CLK edge. ``signoff``'s arcs check rejects the setup_rising fall_constraint as racing the wrong edge, so ``make flopcheck`` stands in for it with a plain deck at tt (a tool row in signoff/pending)
   * - S2
     - A flop or always-on buffer placed between two KAPWR straps has no met4 above its KAPWR pin, and its met2 strip ends at the cell edge, so its slave latch and clock logic are unpowered.
     - high
     - The floorplan draws a met2 KAPWR strip along every island row at the cells' KAPWR height. The adders keep met2 free for it: they have none, and their pins are li1 and met1.
     - fixed for the flops: kimira__rdfxtp_1 has KAPWR as a met2 strip across its width, centred 2.21 um above its lower edge (tests/test_cell_layout.py, test_strip_and_vias and test_always_on_row), and block/kapwr_strips.tcl draws a met2 strip along every row of the routed block at that height in both row orientations, with via stacks to the met4 VDD strap. The flow's power check finds every VDD shape connected (PSM-0040, against PSM-0069 with the flops' KAPWR open without the strips), and ``signoff run`` (routed) passes. The always-on buffer and the island rows wait for their parts
   * - S3
     - The retention rows pass when a flop keeps only one of its two values, or when it recaptures an unchanged D as SAVE falls.
     - high
     - Retention is judged on both values of every bit, with D (or the operands) changed during sleep, and Q is read after SAVE falls and before the next CLK edge.
     - fixed for the flop: the retention bench stores both values in two flops, changes D during sleep and reads Q 2 ns after SAVE falls, before the next CLK edge, and tests/test_retention.py (test_each_lost_value_reads_not_held) reads held = 0 for each value lost on its own. The capture register's bench waits (kimira:spec:capreg_retention)

Review of the per-stage sizing
------------------------------

The first drawn kimira__mfa_1 was slower than sky130_fd_sc_hd__fa_1 after extraction, at 2.6 times its energy per stage, so the plan's sizing was changed to give each stage its own reference inverter. One reviewer with no part in the change read the statement of work, the plan and the landed project for about ten minutes and ran one probe. Rows 14 to 18 are its findings, and row 19 is the finding that started the change.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 14
     - At carry strength 0.75 each carry nfet is one finger, so cn1 becomes diffusion shared by MNCA1 and MNCB1, and a fault that removes cn1's routing changes nothing.
     - high
     - The fault is written against the cell as drawn. At the chosen carry strength of 1 each carry nfet (MNCA1, MNCB1) is one finger of 0.65 um, and cn1 is one diffusion region that the two share with no contact. The patch draws a gap of one poly width in the middle of cn1's n diffusion in the drawing step of kimira/layout/cell.py, so the two devices no longer share a node. DRC also flags the gap (difftap.3), as the patch's header says. No finger is kept to serve the fault.
     - fixed: tests/faults/cut_carry_node.patch and the faults check of ``signoff run`` (lvs must fail). With the patch applied in a copy of the project, ``signoff run --only lvs`` fails on kimira__mfa_1 and kimira__mfa_2 and passes on kimira__rdfxtp_1
   * - 15
     - References at strengths 0.75 and 0.5 are nfets of 0.315 and 0.21 um, which the kit has no model for, and r was measured at 0.42 um only.
     - high
     - Below strength 1 a reference keeps 0.42 um and takes a longer L (0.42/0.30 at strength 0.5). A simulation checks each stage's worst-case pull-down and pull-up paths against the current of the stage's nfet reference within 10% (rows M2 and M5).
     - fixed: kimira.study.pathcheck (``make pathcheck``) at tt on the drawn fingers finds every worst-case path within 10% of its stage's nfet reference current. The carry stage's n path carries 168.3 uA against 175.5 uA (0.959) and its p path 174.6 uA (0.995). The sum stage's n path carries 114.0 uA against 114.5 uA (0.996) and its p path 114.2 uA (0.997). The sizing:path rows have left signoff/pending
   * - 16
     - The objective cannot choose the sum strength, because every cut lowers both energy and delay down to the finger floor, where the paths stop matching.
     - medium
     - The sum strength is fixed by the rule at 0.4, the lowest strength on a 0.05 grid at which every sum stack reaches the reference current within 10% with no finger held at the 0.42 um floor. At 0.35 the two-high nfet would need less than 0.42 um, and held at the floor it is 2% strong. A strength of 0.3 is refused. The sweep covers carry strength and fan-out only, and scores closer than the estimate's 5% error are a tie that the faster point wins.
     - fixed: tests/test_widths.py (test_sum_strength_at_the_floor_is_not_the_lowest, test_scan_that_does_not_reach_the_floor_fails), and the tie tests of tests/test_ringsweep.py, which are unchanged (test_tie_goes_to_the_faster, test_tie_just_inside_and_outside)
   * - 17
     - The adder ring had no line in the CI budget, and its deck stopped at 120 ns with fixed 1.8 V supplies, before the fa_1 ring's eleventh rise at ss.
     - medium
     - The adder_ring bench feeds both rings from {vdd}, takes 20 ps steps and four measured cycles, and stops after a count of cycles.
     - fixed: the adder_ring bench in ``signoff run`` at tt and ss, tests/test_adderring.py
   * - 18
     - The plan gave the wake-up limit as 10 ns against 5 ns in the locked rows, and the lock had no row for the twin ring's wake-up with kimira__hdr_2.
     - low
     - The plan says 5 ns, and the lock has ring_fa_wake_hdr2.
     - fixed: the eight locked ring rows, ring_fa_wake_hdr2 among them, pass at tt and ss in ``signoff run`` against 5 ns for wake-up (the largest is 3.73 ns, the mirror ring behind kimira__hdr_1 at ss), and their pending rows are gone
   * - 19
     - A sweep on schematic netlists chose a cell that is slower than fa_1 after extraction (8.83 ns against 8.71 ns at tt), because those netlists carry no diffusion or wiring capacitance while fa_1's extracted ring runs at 8.71 ns against 4.95 ns on its schematic.
     - high
     - The sweep runs on study netlists with diffusion geometry for every finger and wiring calibrated once against the extracted cell, against the extracted fa_1 in the same run. The estimate of the chosen point is then compared with its extraction.
     - fixed: kimira.study.estimate, kimira.study.ringsweep (doc/sizing.rst), and the adder_ring_speed row of ``signoff run`` at tt and ss. The estimate of the redrawn cell gives a period 1.4% shorter and an energy 2.4% lower than its extraction, and sizing:estimate:energy has left signoff/pending

Review of the measured stack factors and the compacted adder
-------------------------------------------------------------

This review read the statement of work, the plan and the landed project after two of the adder's paths had missed their references by more than 10% and its wiring had come to 2.4 times fa_1's, and it ran two ngspice probes at tt with the path check's metric.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - Most inner nodes cannot be drawn without a contact. A node that more finger edges touch than its one region holds becomes a series chain that the schematic lacks, and LVS merges parallel devices only.
     - high
     - A node is left without a contact only when exactly two single-finger devices share it in one region.
     - fixed: in the redrawn adders only cn1 and sn2 have no contact (kimira/cells/mfa.py), and the other inner nodes are contacted and wired. The lvs check of ``signoff run`` passes with 50 devices in kimira__mfa_1 and 56 in kimira__mfa_2. The generator refuses the other cases in tests/test_cell_layout.py (test_node_of_a_two_finger_device_needs_a_contact, test_node_that_drives_a_gate_needs_a_contact, test_node_in_two_regions_needs_a_contact)
   * - M2
     - Widths measured on one device do not survive the finger split, since two fingers carry 9 to 15% less than one device of the same total width. One factor per stage cannot serve the sweep either.
     - high
     - kimira.study.widths finds the finger width of each stack for each strength that the study visits. Within each finger count it bisects a fixed number of times (two rounds for the ends and seven halvings on the 5 nm grid), and it chooses the count by path current. Counts whose currents lie within 2% of the best are a tie that the fewest fingers win. Without the tie the search took five pfet fingers of 0.595 um over three of 0.975 um for 0.3%. A strength that no count brings within 10% is refused.
     - fixed: tests/test_widths.py (test_search_never_asks_below_the_model_floor, test_two_fingers_are_judged_by_current, test_strength_out_of_reach_is_refused, and test_tie_goes_to_fewer_fingers in both orders), and the path check at each sweep point
   * - M3
     - The site budgets hold only up to a carry strength near 1.05.
     - medium
     - The sweep counts each point in sites from its sizing table, at 0.43 um a finger, 0.475 um at each strip end and 0.52 um for each width step, and refuses the points over budget.
     - fixed: with pull-ups matched to the nfet's current (row M5) the sum stage needs 17 pfet fingers, where the plan estimated 14. Only carry strength 1 at fan-out 3 fits the 36 sites of kimira__mfa_1's budget, and the other 24 points are refused before they are simulated. kimira__mfa_1 is drawn in 35 sites, and kimira__mfa_2 in 39 against its budget of 42. tests/test_sizing.py (test_chosen_point_fits_its_budget, test_carry_above_one_is_over_budget, test_width_step_counts_as_a_break), tests/test_ringsweep.py (test_point_over_budget_is_refused_before_the_path_check) and the lef check of ``signoff run`` cover it
   * - M5
     - References below strength 1 are not balanced. The pfet reference at a long L carries 0.59 to 0.87 of its nfet's current, and a sum stage whose pull-ups match their own reference rises about 1.7 times slower than it falls.
     - medium
     - Each path of a stage, pull-down and pull-up alike, is matched to the current of the stage's nfet reference. The path check draws no pfet reference.
     - fixed: tests/test_pathcheck.py (test_pull_up_matching_its_pfet_reference_fails, in which the earlier cell's sum pull-ups carry 0.97 of their 1.403/0.30 pfet reference but 0.608 of the 0.42/0.30 nfet's current, and fail) and ``make pathcheck``

Row M4 of the plan's third review, the cost of the flop's characterisation, stands with its measurements in the section Review of the measured-width plan.

Two more findings were made while the adders were drawn. The plan's limit of 1.0 um on a pfet finger leaves no row for a gate contact in a column that also holds a 0.65 um nfet, because at 0.98 um the contact misses licon.9 with psd.5a by 5 nm. Pfet fingers are therefore limited to 0.975 um. Two gate contacts cannot sit on neighbouring columns either, since a pad is 0.27 um wide on a pitch of 0.43 um and poly.2 asks for 0.21 um between them, and a gate group of one column needs wider groups beside it. The column order was chosen from Euler trails of both stages with a short scripted search, which is not committed.

Pfet fingers within 3% of the widest are drawn at the widest, so that the p side is one strip with no width step. The sum stage's two-high pfets and the output pfets move from 0.96 and 0.97 um to 0.975 um. The path check measures them as drawn, and the sum stage's two-high p stack stays within 2% of its reference current.

The first routed block with the redrawn adders did not finish. OpenROAD's detailed router kept 21 shorts, every one on a SUM net, through ten iterations, and ran some of them over the VPWR rail. SUM's pin sat on its p contact row, which lies under the met2 KAPWR strip that the block draws along every row at 2.21 um, and met1 crossed the middle of its li1. A gate-less pin now takes its n contact stub in every cell, as the flop's D pin already did. The column order that ranked first then no longer routed inside the cell, so the order was taken from the candidates that do. On that order SUM's li1 at the n stub was a short piece under SUM's own met1, which the LEF gave as an obstruction, and ``make pinaccess`` found no access point, so every piece of the met1 of a pin net is now part of the pin. With more of a pin's met1 exposed, the router then placed an mcon beside a cell's own mcon, and KLayout's DRC of the routed block found the merged cut too long (ct.1_b). The LEF now gives the cells' mcons and vias as obstructions (tests/test_lef.py, test_contacts_are_obstructions), and the block then routes clean (``make block``). A probe with the first-ranked order, the met1 pins and SUM's pin left on its p stub still kept 24 violations after ten iterations. Covered by the routed check of ``signoff run``, tests/test_cell_layout.py (test_pin_of_a_plain_cell_sits_on_the_n_stub, test_met1_of_a_pin_net_is_pin) and ``make pinaccess``. ``make pinaccess`` places no KAPWR strip, so it did not see the first case, and it still would not.

Review of the characteriser
---------------------------

The characteriser shares one set of copies between COUT and SUM, which the plan did not, and it reads crossings with ngspice's measure commands. One reviewer with no part in it read the statement of work, the plan's characterisation section, finding 8 and the code, and ran probes on the decks and logs of a whole run. Rows C1 to C6 are its findings; C7 came later.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - At ss, slew 0.224 ns and 0.5 fF, the COUT slews of both side states came out 6.9% above a run with 2 ps steps (48.76 against 45.66 ps), because the measure commands interpolate linearly between timepoints that ``reltol=1e-4 trtol=1`` spaced too widely on fast edges. ``signoff run`` failed that entry.
     - high
     - The transients take ``trtol=0.2``, which gives 46.28 ps there (1.4% high) for 20% more time. ``chgtol=1e-16`` gave 0.3% but cost 2.6 times the time.
     - fixed: the arcs check of ``signoff run``, and the slews of ``make charcheck``
   * - C2
     - Most of each transient was idle tail: at ss and the largest slew every output had passed 90% by 9.7 ns of a 31.5 ns window.
     - medium
     - The window is the ramp plus once (not twice) the kit's slowest delay plus slew at that input slew. A rising output's load energy is taken at its end value, so an output a little short of its rail is not charged for the whole CV\ :sup:`2`.
     - fixed: the end-value check of every copy, tests/test_char.py (test_output_short_of_its_rail_is_charged_for_its_end_value)
   * - C3
     - Seven changes to the product code passed every test: rise and fall capacitance swapped, the leakage term of the energy flipped or removed, rise and fall swapped in the specify block, the crossing-order check and the leakage-sign check removed, and the pin charge taken at another slew.
     - medium
     - The fake measurements differ by edge, carry a quiet current that shows in the energy, and a test reads the deck for the pin-charge measures.
     - fixed: tests/test_char.py
   * - C4
     - An edge that switches both outputs puts the same supply energy into the COUT arc and the SUM arc, so a power analysis that adds the output pins counts it twice.
     - medium
     - The Liberty keeps the energy of each output's arc from the supplies, as ``signoff`` defines it, and doc/results.rst says that such edges are counted up to twice. Power per stage is taken from the benches.
     - documented: doc/results.rst
   * - C5
     - The Liberty's ``sdf_cond`` of a conditional SUM arc matched none of the specify paths, which had one condition for each side state.
     - low
     - A conditional arc's path delay carries the ``when`` of its timing group.
     - fixed: tests/test_char.py (test_verilog_delays_come_from_the_table)
   * - C6
     - The plain deck of ``make charcheck`` had the port order written in, and compared delays only.
     - low
     - The instance lines follow the extracted netlist's port order, and both slews are compared too.
     - fixed: tests/test_charcheck.py (test_instances_follow_the_netlist_port_order, test_slew_just_past_the_limit_fails)
   * - C7
     - At ss, flop trials began 0.5 ns after the storing pulse fell, before the flop settled: Q's rise transition read 61.2 ps against 53.6 ps re-simulated.
     - high
     - Both waits scale with the corner's kit CLK-to-Q.
     - fixed: ``make flopcheck``; tests/test_flop.py

The reviewer also found that in 93 of 3,528 table points two side states differ in delay by at most 2 ps or 1% while their slews differ by more than 5%. Such a point can fail the arcs check if ``signoff``'s own run ranks the two states the other way. No such failure has been seen, and the case is open.

Found in the routed block
-------------------------

The first timing of the routed block at ss showed CIN of kimira__mfa_1 with a rise capacitance of 8.69 fF and a fall capacitance of 13.80 fF, where tt gave 11.31 and 11.33 fF. A plain deck with 1 ps steps gave 10.8 fF on both edges.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - At ss the pin charge, taken by ``meas integ`` of the input source's current, put the rise and fall capacitance of CIN 22% below and 23% above the charge deck, and the fall capacitance of B 17% below. The timepoints around the edge were too sparse. The mean capacitance, which ``signoff``'s arcs check compares, stayed within 4%, so no check failed.
     - medium
     - A charge meter (a current-controlled current source into 1 F) on each input source of the copies that take the charge, so the step control holds the charge to its tolerance. The same steps moved the supply energy at ss by up to 11%.
     - fixed: the charge deck of ``make charcheck`` (every input of kimira__mfa_1, both edges, both corners, within 5%), tests/test_charcheck.py (test_ss_liberty_before_the_meters_fails, test_edge_capacitance_limit)

Review of the drawn flop
------------------------

After kimira__rdfxtp_1 was first drawn (commit 2d6596f, 21 sites, one NOR pull-up stack of 0.84 um pfets), one reviewer with no part in it got the flop's description in doc/cells.rst, its schematic and the netlists that ``signoff extract`` writes for it and for sky130_fd_sc_hd__dfxtp_1, and probed them in ngspice at tt and ss, with ff as an extra corner outside the specification. Q was loaded with 5 fF. The probe decks are not committed. Row R1 is its finding. Its other probes held: retention of both values with VPWR pulled below 0.1 V and D changed during sleep, a slow return of VPWR, SAVE falling while CLK is low, CLK toggling while SAVE is high, races at the falling CLK edge, and the KAPWR current during sleep (at most 19 pA at ss, with no path into the switched-off domain).

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At ss a D that fell 300 ps after a rising CLK edge was captured by kimira__rdfxtp_1 and not by dfxtp_1 on the same bench. The master closes only when ckn falls, three gates after CLK, and ck rose through one stack of two 0.84 um hvt pfets (ck crossed half swing 288 ps and ckn 462 ps after CLK). With a 60 ps CLK slew the hold time of D was 210 ps at tt and 340 ps at ss, against -70 and -130 ps for dfxtp_1, and CLK to Q at tt was 449 ps against 327 ps.
     - medium
     - The NOR's pull-up is two stacks of 1.0 um pfets side by side, and the ck inverter's pfet is 1.0 um, so the cell grew to 23 sites. The same sweep on the redrawn cell (commit 4b94109) gives a hold time of 150 ps at tt and 230 ps at ss and a CLK to Q of 320 ps at tt. With a 1.5 ns CLK slew the hold time is 270 ps at tt and 560 ps at ss, against 80 and 210 ps for dfxtp_1. The rest of the gap comes from the three gates before the master closes, which the plan's CLK inverter and NOR set. A NAND of CLK and an inverted SAVE has one gate fewer before the master closes, for the same CLK load, but it changes the plan's circuit and was not simulated, so it is left to a review of the plan.
     - covered: the hold_rising tables of the flop's Liberty carry the figure (0.18 to 1.19 ns at tt, found with a 1% CLK to Q push-out), and ``signoff``'s arcs check finds the flop working at 1.05 times a hold entry and disturbed at 0.7 times it at tt and ss. The gap to dfxtp_1 stays open for a review of the plan

Review of the measured-width plan
---------------------------------

The plan's third review worked through the measured widths, the compacted adders and the flop's characterisation cost. Row M4 is the one that this characterisation answers. Rows M1 to M3 and M5 stand in the section Review of the measured stack factors and the compacted adder.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M4
     - The flop's tables cross the 2-core line: 72 search points at 4 rounds of 8 copies are 288 transients a corner, at least 78 s at the adder's 0.27 s a transient, against 45 s left.
     - medium
     - Project the cost from one measured 8-copy flop transient at ss before adding the tables, drop side states that cannot be the slowest and search from the neighbour's bracket.
     - measured: one transient of 8 extracted flops at ss with D edges spread over 0.5 ns took 0.99 s (1.24 s with three CLK slews among them), against 0.047 s for one copy, and 72 copies took 84 s. The plan's 288 such transients would have cost about 290 to 360 s a corner, and the adders' 28-copy transients showed the same loss (15.5 s against 3.9 s for 28 one-copy transients). So every transient now holds one copy, and the search takes one trial a round, a bisection to 1 ps that needs 2.7 times fewer trials than 8 offsets a round. Of the plan's remedies, the searches start from the neighbour's bracket, and the SAVE windows and pulse widths keep only the starting value of Q that needs the larger constraint at the first point. The flop took 220 s at tt and 253 s at ss (1,461 and 1,669 transients) at commit 21a4a9d. The whole ``make char`` took 655 s on 2 cores, inside the 20-minute line, which was not raised.


Review of the switches, the always-on buffer and the structures
---------------------------------------------------------------

After the flop landed, the plan gave the header switches a bench of their own and their Liberty, gave the always-on buffer a bench and a fault, and put the structures into the sign-off as blocks extracted with resistance. One reviewer with no part in the change ran ngspice probes of 1.0 um pfet_01v8_hvt headers in front of the ring of 15 extracted kimira__mfa_1 closed by nand2_1. Rows N1 to N5 are its findings.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - N1
     - Widths scaled from an older ring current miss the droop rows: 7 um droops 5.49% at tt and 15 um 2.74%.
     - medium
     - Start from the probed 9 um and 19 um and search the width on the extracted switch at the worse corner.
     - closed: kimira.study.switchsize (doc/switch_sweep.csv) found 8 fingers at 4.68% and 9 at 4.20% at tt for kimira__hdr_1, and 17 at 2.32% and 18 at 2.20% for kimira__hdr_2, against 4.5% and 2.25%. tests/test_switchsize.py holds the choice with a droop just over the limit and the worse corner taken in either order
   * - N2
     - The headers and the buffer would land as row cells that the routed block does not use, and signoff's routed check fails.
     - medium
     - Each row cell joins the routed block on its own landing.
     - closed: block/capreg_mfa.v instantiates one kimira__hdr_1 and one kimira__hdr_2 with SLEEP from a block input, block/place_switches.tcl places them FIXED under a met4 VDD strap after pdngen, and block/keep_cells.tcl joins KAPWR and VPWR to VDD and marks them dont_touch. kimira__aobuf_1 drives SAVE of the nine flops, with dont_touch on it, SAVE and save_kept. ``signoff run`` passes routed with every row cell
   * - N3
     - The ring's output buffer on the island draws 25.5 uA a 100 fF of pad load at 141 MHz, which enters droop and power per stage.
     - high
     - The output section sits in its own row on VOUT, and power per stage is taken from the switches' current alone.
     - fixed: both structures put the clamp, the divide-by-16 and both buf_2 in a row on VOUT, and the benches take power per stage from KAPWR's current. ``python -m kimira.benches.ringload mfa`` ran the mirror ring's deck at tt with its 0.25 pF on OUT and 2 pF on OUT16 and without them: 16.336 against 16.369 uW per stage, 0.21% apart, within the check's 0.5%. tests/test_ringbench.py holds the check at 0.49% and 0.51% either way
   * - N4
     - 16 ring transients do not fit a 6-minute line on 2 cores.
     - medium
     - Each transient is a wake-up followed by the droop window, one per switch and corner, under a 12-minute line set from a measured rc transient of ring_mfa.
     - fixed: the first transient of ring_mfa's rc netlist at ss, with 20 ps steps and one settling and one measured cycle, took 3 min 54 s with ``taskset -c 0,1``; twelve of them would not fit. The ring benches now step at most 50 ps (0.17% on the period against 20 ps), measure the first full cycle after EN (within 0.03% of the next one), and ``save`` only what the measures read. ``signoff sim`` of the switch bench and both ring benches side by side with ``taskset -c 0,1`` took 528 s, inside the 12-minute line, which was not raised
   * - N5
     - The planned NAND clock does not fix the flop's hold, which grows with D's slew because D drives the master's transmission gate.
     - medium
     - The flop's next change puts an input inverter on D, judged entry by entry against dfxtp_1's hold table.
     - open: the flop's next change is not made


Findings of the ring structures
-------------------------------

Building the ring structures and their benches turned up three more cases, R1 to R3, each worked through on runs of the drawn structures. R4 was filed as an issue after they landed.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A ring row in loop order carries the NAND's output back over the whole row: 70 fF on one net of the mirror ring and 35 fF in the twin. With C-only extraction it slowed the mirror ring at tt from 7.93 to 9.13 ns, and it costs the ring of wider cells more, which biases the comparison.
     - medium
     - The loop is folded into the row (adder 1, NAND, adder 2, adder 15, ... adder 8, adder 9), so every net of the loop passes over one cell at most, and each adder is mirrored to run its half of the loop's way.
     - fixed: kimira/structures/ring.py; tests/test_ring.py (test_loop_is_folded, test_no_loop_net_passes_over_more_than_one_cell, test_adders_mirrored_to_run_their_half_of_the_loop); drc, lvs and pex of both structures in ``signoff run``
   * - R2
     - With EN high from power-up, the folded mirror ring woke with three edges running (a period of 2.5 ns at tt against 8.7 ns with one), a mode that a ring of like stages keeps. With EN low, OUT can fall as a zero leaves the last adder while the chain comes to rest, which opened a 16.1 ns cycle in the twin at ss, where it runs at 18.8 ns.
     - high
     - The benches hold EN low through the wake-up and raise it once every carry is above 90% of VDD, and the window is OUT's first full cycle after EN rises, from fall to fall. On silicon, EN must likewise stay low until the island is up and the chain has come to rest.
     - fixed: benches/ring_mfa.sp and ring_fa.sp; the post fails unless EN rises between SLEEP falling and the window (tests/test_ringbench.py, test_window_must_start_after_en and test_en_never_rising_fails). The window's cycle came within 0.03% of the next one in period and 0.4% in current on both rings at tt and ss
   * - R3
     - Wire resistance inside the cells, which the C-only extractions behind kimira__mfa_1's Liberty and the adder_ring bench leave out, slows the mirror ring 1.207 times and the twin 1.098 times at tt. The mirror ring's advantage in frequency falls from 1.205 on the adder ring to 1.090 in the structure. Its carry net reaches 13 terminals up to 1,543 ohm apart, and its inner carry node 13 terminals up to 1,570 ohm apart, against 7 terminals up to 1,296 ohm on fa_1's carry.
     - medium
     - Not fixed in this landing. The next change to kimira__mfa_1 should strap its carry inputs and Cout' so that fewer terminals hang off long poly, and the characterisation should run on an extraction with resistance, so that the Liberty shows the cost.
     - open: measured in Results, section Ring oscillators (the table of three netlists at tt). The mirror ring still meets the goal of running no slower than its twin (1.090 at tt, 1.193 at ss)
   * - R4
     - A pad on VVDD adds its capacitance to the island's and lengthens the wake-up past the 5 ns row.
     - low
     - The ports table says to leave VVDD unloaded.
     - documented: Structures, section Ports. No bench here loads VVDD

