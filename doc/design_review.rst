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
     - open: routed block not built
   * - 2
     - pdngen joins the always-on straps only to switches that it inserted, so KAPWR and the island taps' VPB stay open.
     - high
     - The block's own PDN script draws the KAPWR straps and via stacks with the OpenDB API.
     - open: routed block not built
   * - 3
     - The stock flow removes kimira__hdr_2 and kimira__aobuf_1 and puts kit buffers on the switched rail in SAVE, CLK and SLEEP.
     - high
     - set_dont_touch on those cells and nets, DONT_BUFFER_PORTS = 1, GPL_TIMING_DRIVEN = 0, no clock tree on CLK.
     - open: routed block not built
   * - 4
     - The platform's TAP_CELL_NAME puts tapvpwrvgnd_1 on the island and joins KAPWR to VPWR through the well.
     - high
     - The design's own TAPCELL_TCL places tapvgnd_1 under the KAPWR straps.
     - open: routed block not built
   * - 5
     - A switch sized at ss misses its droop limit at tt, and twice the width gives 0.52 times the droop.
     - high
     - Each switch is sized on its own at tt with 10% margin (W2 about 2.2 W1).
     - open: switches not drawn
   * - 6
     - A 0.735 um output nfet split at the 0.65 um limit gives fingers of 0.3675 um, which have no model bin.
     - high
     - kimira/sizing.py raises each finger to 0.42 um after the split.
     - fixed: tests/test_sizing.py (test_split_at_limits at 0.735 um and just below and above each limit, test_finger_below_bin_is_raised, test_finger_below_bin_stops_ngspice)
   * - 7
     - SAVE setup and hold against one CLK edge contradict the flop's function CLK&!SAVE.
     - high
     - SAVE gets a rising window and a falling window, each found by bisection on whether Q captures.
     - open: flop not drawn
   * - 8
     - One ngspice process per arc does not fit the CI budget.
     - high
     - One process per cell and corner, side states and loads as parallel copies, constraint searches of fixed count.
     - open: characterisation is the next issue
   * - 9
     - With SLEEP high the island holds its charge for about a millisecond, so a bench judges retention on a live island.
     - high
     - Benches pull VVDD to 0 V through a bench-only switch and judge retention below 0.1 V. The fault slave_on_vpwr must fail.
     - open: flop and benches not built
   * - 10
     - The clock-pin bound is dfxtp_1's Liberty value, which a charge-over-swing bench does not reproduce.
     - medium
     - The clkpin bench runs on both flops' extracted netlists, and the ratio is a stretch row.
     - open: flop not drawn
   * - 11
     - The wake-up figure was undefined between VVDD at 90% and the first full swing of OUT.
     - medium
     - wake is SLEEP at 50% to VVDD at 90%, from VVDD = 0, and osc_start is reported apart.
     - open: ring benches not built
   * - 12
     - The x1 output stage was fixed at a fan-out of 4 with no study.
     - medium
     - The output inverter is swept from fan-out 1 to 6 on the 15-stage ring and set for the lowest energy-delay product.
     - fixed: kimira.ringsweep chose fan-out 5 (doc/sizing.rst), tests/test_ringsweep.py (the test_choice cases)
   * - 13
     - The capture register had eight flops in one place and nine in another.
     - low
     - Nine flops: eight sums and the carry.
     - open: capture register not built

Second review
-------------

These cases were found by reading the plan. None of their parts is built yet, so no simulation could show them. Each rule below is written into the part's description in doc/cells.rst, and each case stands in signoff/pending under unbuilt:review.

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
     - open: unbuilt:review:save_late_fall
   * - S2
     - A flop or always-on buffer placed between two KAPWR straps has no met4 above its KAPWR pin, and its met2 strip ends at the cell edge, so its slave latch and clock logic are unpowered.
     - high
     - The floorplan draws a met2 KAPWR strip along every island row at the cells' KAPWR height. The adders keep met2 free for it: they have none, and their pins are li1 reached from met1.
     - open: unbuilt:review:kapwr_row_strip
   * - S3
     - The retention rows pass when a flop keeps only one of its two values, or when it recaptures an unchanged D as SAVE falls.
     - high
     - Retention is judged on both values of every bit, with D (or the operands) changed during sleep, and Q is read after SAVE falls and before the next CLK edge.
     - open: unbuilt:review:retention_both_values
