Routed block
============

capreg_mfa is the block in which OpenROAD places and routes every Kimira row cell, so that the cells' LEF, Liberty and GDS are used by a real flow at each landing. It is an 8-bit ripple-carry adder between registers. Bits 0 to 6 are kimira__mfa_1 and bit 7 is kimira__mfa_2. Both operands and the carry in are registered in sky130_fd_sc_hd__dfxtp_1, and the eight sums and the carry out in kimira__rdfxtp_1, the retention flop. The nine result registers are the capture register. Their KAPWR pins are joined to the block's VDD until the power-gated island exists, and the header switches and the always-on buffer then join the block.

.. figure:: images/capreg_mfa.png
   :width: 60%

   The routed block, drawn by ``make pictures`` from the GDS of ``make block``.

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - CLK
     - input
     - clock of every register
   * - A[7:0], B[7:0]
     - input
     - operands
   * - CI
     - input
     - carry in
   * - SAVE
     - input
     - holds the result registers' state while high, through kimira__aobuf_1 (save_buffer) to all nine kimira__rdfxtp_1
   * - SLEEP
     - input
     - gate of both header switches, which join VDD to VDD until the block has its island
   * - S[7:0]
     - output
     - registered sum
   * - CO
     - output
     - registered carry out

.. list-table:: Registers
   :header-rows: 1

   * - Register
     - Cell
     - D
   * - a_reg_0 to a_reg_7, b_reg_0 to b_reg_7
     - sky130_fd_sc_hd__dfxtp_1
     - A[7:0], B[7:0]
   * - ci_reg
     - sky130_fd_sc_hd__dfxtp_1
     - CI
   * - s_reg_0 to s_reg_7
     - kimira__rdfxtp_1
     - SUM of bits 0 to 7
   * - co_reg
     - kimira__rdfxtp_1
     - COUT of bit 7

The block also holds one kimira__hdr_1 (switch_1) and one kimira__hdr_2 (switch_2), with SLEEP from the block input of that name, and one kimira__aobuf_1 (save_buffer), which drives the flops' SAVE on the net save_kept. block/keep_cells.tcl marks the buffer, SAVE and save_kept dont_touch and fails if any of SAVE, save_kept and SLEEP is not kept, so that the resizer neither removes the buffer nor adds kit buffers on the switched rail to the net. block/sta.tcl reports the SAVE paths through save_buffer/X at tt and ss.

The netlist, block/capreg_mfa.v, is structural Verilog, so the flow skips synthesis (SYNTH_NETLIST_FILES) and reads it as written.

Flow
----

block/config.mk is an OpenROAD-flow-scripts design on the installed sky130hd platform. It takes the LEF, the tt Liberty and the GDS of all three Kimira cells from build/ through ADDITIONAL_LEFS, ADDITIONAL_LIBS and ADDITIONAL_GDS, so the block always uses the cells as just built. ``make block`` clears build/block, runs the whole flow to 6_final.odb and 6_final.gds, prints the step's time and the utilisation, and then times the routed block (below). The flow's log is build/block/flow.log.

Before floorplan, block/keep_cells.tcl marks every Kimira instance dont_touch, so that no step resizes, swaps or removes it. It also marks the signal nets on the adders and SAVE, so that no step buffers the carry chain or splits SAVE. It leaves the flops' CLK and Q nets to clock tree synthesis and the flow. The script first joins the instances' VPWR, VPB and KAPWR pins to the platform's VDD and their VGND and VNB pins to VSS through the OpenDB API, because global_connect skips a dont_touch instance (ODB-0383, only a warning). In the first run without that step the adders' supply pins stayed open and signoff's LVS of the routed block failed.

Clock tree synthesis must move each flop's CLK pin from the root net onto a buffer's net, and it stops on a dont_touch instance (ODB-0370). block/release_flops.tcl therefore clears the mark on the nine flops before CTS (PRE_CTS_TCL), and keep_cells.tcl sets it again after CTS (POST_CTS_TCL). In the final netlist the eight adders and the nine flops keep their masters, each carry net joins one COUT to the next CIN, or the last to co_reg, and SAVE joins the port to the nine flops with no other cell on either. Because the flops' Q pins are dont_touch drivers, the flow does not buffer the outputs (RSZ-0084, only a warning), and each flop drives its output port directly.

OpenROAD's detailed router first found no access point on CIN of kimira__mfa_2, because each pin was only the 0.17 um li1 square under its label and the rest of the same li1 was an obstruction that touched it. Each pin is now the whole li1 shape under its label, as in the kit's cells. ``make pinaccess`` runs the router's pin access on all three cells in every orientation and track offset before the block (doc/cells.rst).

With the compacted adders the detailed router kept 21 shorts on the SUM nets. SUM's pin sat on the p contact row, under the met2 KAPWR strip of its row, so the router could neither rise to met2 there nor leave on met1 past the cell's own wiring. A pin with no gate now takes its n contact stub, and every piece of the met1 of a pin's own net is part of the pin, so the router can land on any of it. The LEF also gives the cells' mcons and vias as obstructions. Without them the router once put an mcon beside a cell's own, and the two merged into a cut longer than ct.1_b allows. The design review, in its section on the measured stack factors and the compacted adder, gives the case.

Floorplan
---------

.. list-table::
   :header-rows: 1

   * - Item
     - Value
   * - Die
     - 54.21 um by 54.21 um
   * - Core
     - 49.68 um by 48.96 um from (2.30, 2.72), 18 rows of 108 unithd sites
   * - Core utilisation asked (CORE_UTILIZATION)
     - 40%
   * - Placement density (PLACE_DENSITY)
     - 0.55
   * - Power grid
     - the platform's (met1 rails, met4 straps at 27.14 um, met5 straps at 27.2 um) and the block's KAPWR strips on met2
   * - Taps
     - the platform's sky130_fd_sc_hd__tapvpwrvgnd_1, at most 14 um apart
   * - Pins
     - placed by the flow on met2 and met3

.. list-table:: Cells and KAPWR wiring in the routed block
   :header-rows: 1

   * - Item
     - Count
     - Added by
   * - kimira__mfa_1
     - 7
     - the netlist
   * - kimira__mfa_2
     - 1
     - the netlist
   * - kimira__rdfxtp_1
     - 9
     - the netlist
   * - sky130_fd_sc_hd__dfxtp_1
     - 17
     - the netlist
   * - sky130_fd_sc_hd__clkdlybuf4s50_1
     - 17
     - port buffering, one on each data input but SAVE
   * - sky130_fd_sc_hd__clkbuf_4
     - 3
     - clock tree synthesis
   * - sky130_fd_sc_hd__clkbuf_1
     - 1
     - clock tree synthesis, a dummy load (clkload0)
   * - sky130_fd_sc_hd__tapvpwrvgnd_1
     - 30
     - tap insertion
   * - KAPWR strip on met2
     - 18
     - block/kapwr_strips.tcl, one a row
   * - via2 and via3 stack to a VDD strap
     - 18
     - block/kapwr_strips.tcl, one a strip

The flow reports a design area of 1242 um\ :sup:`2` and a utilisation of 51%, taps and buffers included. The adders take 409 um\ :sup:`2` of it and the flops 259 um\ :sup:`2`.

KAPWR strips
------------

kimira__rdfxtp_1 has its KAPWR pin on met2, a strip across the cell from 2.080 to 2.340 um above its origin, so that flops in one row join by abutment. pdngen does not reach that pin, so block/kapwr_strips.tcl draws the wiring through the OpenDB API after pdngen. ORFS's scripts/pdn.tcl sources it as POST_PDN_TCL, and the platform's pdn.tcl is used unchanged.

The script reads the flop's KAPWR and VPWR pins from the library. Along every row of the core it draws a 0.26 um met2 strip over the full row, at the height of the pin in that row's orientation. In an R0 row the strip lies 2.080 to 2.340 um above the row's bottom edge, and in a flipped (MX) row 0.380 to 0.640 um above it. Where a strip crosses a VDD strap on met4, it places a stack of four via2 and four via3 cuts at 0.4 um pitch, centred on the strap, from the tech LEF's M2M3_PR_R and M3M4_PR. The strip is narrower than a via2 cut with its met2 enclosure (0.2 um and 0.04 um on each side), so the met2 is widened to 0.28 um under the cuts. The met3 pad runs into the stack that pdngen placed on the neighbouring VPWR rail, because the two pads would otherwise be 0.18 um apart, under met3's 0.3 um spacing. All of it is special wiring of VDD of type FIXED, which the router takes as an obstruction.

This core has one VDD strap (x from 28.64 to 30.24 um), so each strip has one stack and carries KAPWR up to 26 um along the row. The strap ends on the first and last VDD rails (y 5.20 and 49.20 um), and the strips of the first and last rows lie just outside it. There the script extends the strap on met4 by 0.435 um over the stack. It stops with an error if it draws no strip or no stack, and it prints its counts in build/block/logs/sky130hd/capreg_mfa/base/2_4_floorplan_pdn.log:

.. code-block:: text

   Drew 18 KAPWR strips on met2 and 18 via stacks to the VDD straps, 2 of them on strap extensions

The flow's final report (6_report.log) finds every shape on VDD connected (PSM-0040). The same flow without the strips stops there on PSM-0069, with each flop's KAPWR pin unconnected.

met2 is the vertical routing layer, so the strips stop every vertical met2 wire at each row. The global router's met2 resources fall from 391 to 48, and the detailed router takes vertical wiring to met4. Against the same flow without the strips, the routed wire length grows from 1094 to 1251 um and the vias from 403 to 491, while met2 carries 293 um instead of 506 um and met4 225 um instead of 61 um. Detailed routing still ends with no violation, after 6 iterations against 4 without the strips. Note that a denser block will feel this loss of met2 far more.

Header switches
---------------

The switches are in the netlist and not inserted by pdngen, which keeps only switches that span two rows (first review, finding 1). After pdngen, block/place_switches.tcl reads the vertical VDD straps on met4 and places each switch FIXED (FIRM in OpenDB) in its own row, nearest the middle of the core, at the first site where a strap lies across the cell and no tap cell is in the way. It fails when a switch finds no such place. block/post_pdn.tcl, the design's POST_PDN_TCL, runs it before block/kapwr_strips.tcl, so the row's KAPWR strip runs over the switch's own KAPWR pin. block/keep_cells.tcl joins each switch's KAPWR and VPWR to VDD and VGND to VSS, and marks the switches and SLEEP dont_touch before floorplan, so that the flow's removal of dead logic keeps them although they drive no signal. While KAPWR is joined to VDD each switch connects VDD to VDD, and SLEEP does nothing. The flow log shows the placement:

.. code-block:: text

   Placed switch_1 FIXED in row ROW_8 at 25.3 um, under the strap at 28.64 um
   Placed switch_2 FIXED in row ROW_10 at 21.16 um, under the strap at 28.64 um

Clock
-----

block/capreg_mfa.sdc puts one clock on CLK with 0.1 ns of uncertainty, input and output delays of 20% of the period, a sky130_fd_sc_hd__buf_2 driving each data input, and 17.5 fF on each output. all_inputs -no_clocks includes SAVE, so it takes the same 1 ns input delay and driving cell as A, B and CI. It is launched from the falling edge of CLK, however, because the flop allows SAVE to change only while CLK is low (doc/cells.rst). Launched from the rising edge like the other inputs, a rising SAVE fails the flops' hold at ss by 0.255 ns (s_reg_4, with 0.879 ns of library hold time at a 0.38 ns slew).

The period comes from the longest path in the Liberty, from a register of bit 0 through seven carry stages to SUM of bit 7. At tt it is about 0.38 ns of clock to Q, 0.26 ns from A to COUT, 6 times 0.24 ns from CIN to COUT, 0.48 ns from CIN to SUM of kimira__mfa_2, 0.03 ns of the flop's setup and the 0.1 ns of uncertainty, so about 2.7 ns. At ss the adders take about 1.6 times as long and dfxtp_1 over twice as long (0.85 ns of clock to Q), and kimira__rdfxtp_1 needs 0.05 ns of setup, so the path needs about 4.7 ns. The period stays at 5 ns, so that both corners meet.

Timing
------

``make blocktiming`` runs block/sta.tcl in OpenSTA on the routed netlist, its parasitics from the flow's extraction (6_final.spef) and the SDC, with propagated clocks. At tt it reads the kit's sky130_fd_sc_hd__tt_025C_1v80 Liberty and the project's kimira__tt_025C_1v80, which holds the flop. At ss it reads sky130_fd_sc_hd__ss_100C_1v60 and kimira__ss_100C_1v60. The flow itself times only at tt. The reports are build/block/sta_tt.rpt and build/block/sta_ss.rpt. The target prints the slacks and fails if OpenSTA stops. It does not fail on a negative slack, and ``signoff`` does not judge the block's timing either.

.. list-table:: Worst slacks of the routed block at the 5 ns period
   :header-rows: 1

   * - Corner
     - Setup slack
     - Hold slack
     - Setup path
     - Hold path
   * - tt
     - 1.570 ns
     - 0.298 ns
     - SAVE to s_reg_1, launched at 2.5 ns and arriving at 3.604 ns
     - b_reg_7 through B to COUT of bit 7 to co_reg
   * - ss
     - 0.346 ns
     - 0.601 ns
     - b_reg_0 through all eight adders to SUM of bit 7 at s_reg_7, arriving at 5.051 ns
     - ci_reg through CIN to SUM of bit 0 to s_reg_0

The tables on this page come from the adders drawn before their stacks were sized by measured widths. With the compacted adders (``make block`` on the tree of commit b8eb3e5), the worst slacks are 1.575 ns of setup and 0.270 ns of hold at tt, and 0.396 ns and 0.563 ns at ss, with no negative slack. The design is 1,196 um\ :sup:`2` at 54% utilisation, and the flow with the pin access took 185 s on 8 cores. With both header switches added (``make block`` on the tree of commit 8142b3c), the worst slacks are 1.580 ns and 0.285 ns at tt, and 0.397 ns and 0.587 ns at ss, at 52% utilisation of a design area of 1,254 um\ :sup:`2`, and the flow took 149 s on 8 cores. With kimira__aobuf_1 driving SAVE as well (``make block`` on the tree of commit 81f40be), SAVE reaches the flops 0.296 ns later at tt, so the worst setup slack at tt, which SAVE sets, falls to 1.249 ns. The hold slack is 0.282 ns at tt, and the slacks at ss are 0.390 ns and 0.573 ns, at 51% utilisation of 1,234 um\ :sup:`2`, and the flow took 138 s on 8 cores. With the flop characterised after it has settled (``make block`` in CI on a clean clone of commit d713f31, on 2 cores), the slacks are 1.250 ns and 0.282 ns at tt, and 0.403 ns and 0.614 ns at ss.

.. list-table:: Worst slacks by start point
   :header-rows: 1

   * - Paths
     - Setup at tt
     - Hold at tt
     - Setup at ss
     - Hold at ss
   * - registers through the adders to the result registers
     - 2.247 ns
     - 0.298 ns
     - 0.346 ns
     - 0.601 ns
   * - SAVE to the result registers
     - 1.570 ns
     - 0.812 ns
     - 1.671 ns
     - 0.708 ns

No setup path ends below its required time at either corner, so the total negative slack is 0. SAVE sets the worst setup slack at tt only because it starts half a period late. The hold slacks are smaller than with dfxtp_1 result registers, because kimira__rdfxtp_1 needs 0.22 ns of hold on D at tt and 0.44 ns at ss.

OpenSTA reports the nine SAVE pins as unclocked register pins (``check_setup -no_clock``, at the end of each report). The flop's Liberty gives SAVE a falling_edge arc to Q, so OpenSTA takes SAVE for a clock pin that no clock reaches, and it does not time Q from a falling SAVE. SAVE's setup and hold to CLK are timed.

Setup of one register
---------------------

The setup of s_reg_7 at tt, from b_reg_0 through all eight adders, shows how OpenSTA uses the flop's Liberty. The figures here come from ``make block`` in CI on a clean clone of commit d713f31 (build/block/sta_tt.rpt). block/sta.tcl reports the path with ``report_checks -to s_reg_7/D -fields {slew cap input_pins} -format full_clock_expanded``. D falls with a slew of 0.0645 ns at 2.9798 ns, and the capturing edge reaches s_reg_7/CLK at 5.3121 ns with a slew of 0.1315 ns.

The setup_rising table of D (fall_constraint, template constraint_3_3) is indexed by CLK's slew (index_1) and D's slew (index_2), both at 0.01, 0.5 and 1.5 ns. The points around the path's slews are:

.. list-table:: setup_rising of D, fall_constraint, tt
   :header-rows: 1

   * - CLK slew (ns)
     - D slew 0.01 ns
     - D slew 0.5 ns
   * - 0.01
     - 0.01755
     - 0.23654
   * - 0.5
     - -0.06976
     - 0.13323

The fractions are (0.1315 - 0.01) / 0.49 = 0.2480 along CLK's slew and (0.0645 - 0.01) / 0.49 = 0.1112 along D's. The weights are 0.668, 0.084, 0.220 and 0.028 in the order of the table, which gives a setup time of 0.0198 ns.

.. list-table:: Setup of s_reg_7 at tt
   :header-rows: 1

   * - Item
     - By hand (ns)
     - OpenSTA (ns)
   * - clock at s_reg_7/CLK
     - 5.3121
     - 5.3121
   * - uncertainty
     - -0.1000
     - -0.1000
   * - setup time
     - -0.0198
     - -0.0198
   * - required time
     - 5.1923
     - 5.1923
   * - arrival of D
     - 2.9798
     - 2.9798
   * - slack
     - 2.2125
     - 2.2124

The last digit differs because the hand sum starts from the slews as printed to 4 digits. Note that the table has only three slews on each axis, so the interpolation runs between 0.01 and 0.5 ns on both, and a setup time that curves between those points is not seen.

Carry path
----------

The carry path runs from a_reg_0 through A to COUT of bit 0 and CIN to COUT of bits 1 to 7 into co_reg. COUT is positive unate in CIN, so a rising carry stays rising along the chain. The table below compares the cell delays that OpenSTA reports for each adder with the Liberty delay of the same arc worked by hand, by bilinear interpolation in the tt table between the index points around the stage's input slew and load. The slew and load are those of OpenSTA's report, and the load is the net's total capacitance (pin and wire).

.. list-table:: Carry path at tt, rising / falling carry
   :header-rows: 1

   * - Stage
     - Cell
     - Arc
     - Input slew (ns)
     - Load (fF)
     - Liberty by hand (ns)
     - OpenSTA (ns)
   * - add_0
     - kimira__mfa_1
     - A to COUT
     - 0.1819 / 0.0944
     - 11.9
     - 0.2574 / 0.2611
     - 0.2572 / 0.2609
   * - add_1
     - kimira__mfa_1
     - CIN to COUT
     - 0.0793 / 0.0830
     - 12.6 / 12.7
     - 0.2250 / 0.2389
     - 0.2248 / 0.2383
   * - add_2
     - kimira__mfa_1
     - CIN to COUT
     - 0.0828 / 0.0867
     - 12.3
     - 0.2250 / 0.2385
     - 0.2246 / 0.2382
   * - add_3
     - kimira__mfa_1
     - CIN to COUT
     - 0.0811 / 0.0843
     - 15.0
     - 0.2349 / 0.2498
     - 0.2345 / 0.2494
   * - add_4
     - kimira__mfa_1
     - CIN to COUT
     - 0.0938 / 0.0974
     - 15.6
     - 0.2415 / 0.2578
     - 0.2409 / 0.2572
   * - add_5
     - kimira__mfa_1
     - CIN to COUT
     - 0.0967 / 0.1005
     - 18.4
     - 0.2533 / 0.2717
     - 0.2528 / 0.2713
   * - add_6
     - kimira__mfa_1
     - CIN to COUT
     - 0.1099 / 0.1153
     - 13.1 / 13.2
     - 0.2371 / 0.2540
     - 0.2369 / 0.2535
   * - add_7
     - kimira__mfa_2
     - CIN to COUT
     - 0.0852 / 0.0887
     - 6.4
     - 0.2021 / 0.2161
     - 0.2020 / 0.2161
   * - sum
     - 
     - 
     - 
     - 
     - 1.8762 / 1.9881
     - 1.8737 / 1.9849

For example, bit 1 rising sees an input slew of 0.0793 ns and a load of 12.6 fF. The index points around it are slews 0.0531 and 0.1225 ns and loads 8.85 and 23.06 fF, with delays 0.2017, 0.2248 (slews at the smaller load) and 0.2569, 0.2799 (at the larger load) ns. The weights are 0.458, 0.278, 0.164 and 0.100, which gives 0.2250 ns against OpenSTA's 0.2248 ns.

The hand sums and OpenSTA's agree within 0.16% on both edges, and no stage differs by more than 0.3%. OpenSTA takes a slightly smaller delay because it uses the effective capacitance of the routed net, which is less than its total capacitance. A factor of 2 would show at once, and so would exchanged rise and fall tables, since the two sums differ by 5.9%. The chain's eight cell delays take 1.87 ns rising and 1.98 ns falling, 0.20 to 0.27 ns a stage, and the wires between them add 4 ps. Bit 7 now drives 6.4 fF, against 2.2 fF with a dfxtp_1 as co_reg, because the flop's D pin takes 5.0 fF.

Run time
--------

The figures on this page come from ``make block`` on the tree of commit 215b9d9. Its flow took 115 and 118 s in two runs with JOBS=4 on cores 4 to 7 (``taskset -c 4-7``), and 118 and 136 s with JOBS=2 on cores 6 and 7 (``taskset -c 6,7``). Detailed routing took 35 to 37 s of it on 4 cores and 44 to 53 s on 2, and every run gave the same database after each step. These runs skipped ``make char``, because build/lib already held the current Liberty (``make -o char -o extract -o layout -o lef -o pinaccess block JOBS=4``). ``make blocktiming`` took about 1 s for both corners. Two runs of ``.ci/run`` on clean clones of commit 215b9d9 went side by side on this machine. Pinned to 2 cores (``taskset -c 0,1``), the whole run took 1,492 s, of which 151 s for the block, 52 s for the pin access and 375 s for ``signoff run``. On the other 6 cores (``taskset -c 2-7``) it took 1,037 s, with 124 s for the block. Both gave the slacks above.

Design review
-------------

The block bears on four findings of the first design review (doc/design_review.rst).

.. list-table::
   :header-rows: 1

   * - Finding
     - State after this step
   * - 1, pdngen's switch insertion keeps only switches that span two rows
     - closed for this step: the netlist instantiates both switches and block/place_switches.tcl places them FIXED under a VDD strap. The flow does not stop on PDN-0223 yet, because pdngen is given no switch to insert before the island
   * - 2, pdngen does not join the always-on straps to KAPWR pins
     - closed for the flops: block/kapwr_strips.tcl draws a strip and a via stack to every KAPWR pin. The strips join VDD until the island has its own always-on straps
   * - 3, the stock flow removes or buffers the always-on cells and nets
     - partly: the flops, the switches, the always-on buffer, SAVE, save_kept and SLEEP are dont_touch, and SAVE reaches the flops through kimira__aobuf_1 alone. CLK still gets a clock tree, and the always-on buffers of CLK and SLEEP wait for the island
   * - 4, tapvpwrvgnd_1 on the island joins KAPWR to VPWR through the well
     - open, because the block has no island yet

What is not checked
-------------------

``signoff run`` checks that the block uses every row cell as now drawn and that its GDS passes the kit's DRC (KLayout and Magic) and LVS. It does not judge the block's timing, antennas or density. The flow's own antenna check found no violation, and the slacks above are OpenSTA's, read from the reports. KAPWR is on VDD, so neither LVS nor the flow's power check can tell KAPWR from VPWR yet.
