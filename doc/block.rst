Routed block
============

capreg_mfa is the block in which OpenROAD places and routes every Kimira row cell, so that the cells' LEF, Liberty and GDS are used by a real flow at each landing. It is an 8-bit ripple-carry adder between registers. Bits 0 to 6 are kimira__mfa_1 and bit 7 is kimira__mfa_2. Both operands and the carry in are registered, and so are the eight sums and the carry out. The registers are sky130_fd_sc_hd__dfxtp_1 for now. The nine result registers become the capture register once kimira__rdfxtp_1 and the power-gated island exist, and the header switches and the always-on buffer then join the block.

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
   * - S[7:0]
     - output
     - registered sum
   * - CO
     - output
     - registered carry out

The netlist, block/capreg_mfa.v, is structural Verilog, so the flow skips synthesis (SYNTH_NETLIST_FILES) and reads it as written.

Flow
----

block/config.mk is an OpenROAD-flow-scripts design on the installed sky130hd platform. It takes the cells' LEF, the tt Liberty and the GDS from build/ through ADDITIONAL_LEFS, ADDITIONAL_LIBS and ADDITIONAL_GDS, so the block always uses the cells as just built. ``make block`` clears build/block, runs the whole flow to 6_final.odb and 6_final.gds, prints the step's time and the utilisation, and then times the routed block (below). The flow's log is build/block/flow.log.

Before floorplan, block/keep_adders.tcl marks every Kimira instance and every signal net on it dont_touch, so that no step resizes, swaps, removes or buffers them. It first joins the instances' VPWR, VPB, VGND and VNB pins to the platform's VDD and VSS nets through the OpenDB API, because global_connect skips a dont_touch instance (ODB-0383, only a warning). In the first run without that step the adders' supply pins stayed open and signoff's LVS of the routed block failed. In the final netlist the eight adders keep their masters, and each carry net joins one COUT to the next CIN, or the last to co_reg, with no other cell on it.

OpenROAD's detailed router first found no access point on CIN of kimira__mfa_2, because each pin was only the 0.17 um li1 square under its label and the rest of the same li1 was an obstruction that touched it. Each pin is now the whole li1 shape under its label, as in the kit's cells. ``make pinaccess`` runs the router's pin access on both cells in every orientation and track offset before the block (doc/cells.rst).

Floorplan
---------

.. list-table::
   :header-rows: 1

   * - Item
     - Value
   * - Die
     - 52.21 um by 52.21 um
   * - Core
     - 47.84 um by 46.24 um from (2.30, 2.72), 17 rows of 104 unithd sites
   * - Core utilisation asked (CORE_UTILIZATION)
     - 40%
   * - Placement density (PLACE_DENSITY)
     - 0.55
   * - Power grid
     - the platform's: met1 rails, met4 straps at 27.14 um, met5 straps at 27.2 um
   * - Taps
     - the platform's sky130_fd_sc_hd__tapvpwrvgnd_1, at most 14 um apart
   * - Pins
     - placed by the flow on met2 and met3

.. list-table:: Cells in the routed block
   :header-rows: 1

   * - Cell
     - Count
     - Added by
   * - kimira__mfa_1
     - 7
     - the netlist
   * - kimira__mfa_2
     - 1
     - the netlist
   * - sky130_fd_sc_hd__dfxtp_1
     - 26
     - the netlist
   * - sky130_fd_sc_hd__clkdlybuf4s50_1
     - 26
     - port buffering, one on each data port
   * - sky130_fd_sc_hd__clkbuf_4
     - 3
     - clock tree synthesis
   * - sky130_fd_sc_hd__tapvpwrvgnd_1
     - 28
     - tap insertion

The flow reports a design area of 1247 um\ :sup:`2` and a utilisation of 56%, taps and buffers included. The adders take 409 um\ :sup:`2` of it.

Clock
-----

block/capreg_mfa.sdc puts one clock on CLK with 0.1 ns of uncertainty, input and output delays of 20% of the period, a sky130_fd_sc_hd__buf_2 driving each data input, and 17.5 fF on each output. The period comes from the longest path in the adders' Liberty, from a_reg_0 through seven carry stages to SUM of bit 7. At tt it is about 0.38 ns of clock to Q, 0.26 ns from A to COUT, 6 times 0.24 ns from CIN to COUT, 0.46 ns from CIN to SUM of kimira__mfa_2, 0.04 ns of setup and the 0.1 ns of uncertainty, so about 2.7 ns. At ss the adders take about 1.6 times as long and dfxtp_1 over twice as long (0.84 ns of clock to Q and 0.24 ns of setup), so the path needs about 4.7 ns. The period is 5 ns, so that both corners meet.

Timing
------

``make blocktiming`` runs block/sta.tcl in OpenSTA on the routed netlist, its parasitics from the flow's extraction (6_final.spef) and the SDC, with propagated clocks. At tt it reads the kit's sky130_fd_sc_hd__tt_025C_1v80 Liberty and the project's kimira__tt_025C_1v80. At ss it reads sky130_fd_sc_hd__ss_100C_1v60 and kimira__ss_100C_1v60. The flow itself times only at tt. The reports are build/block/sta_tt.rpt and build/block/sta_ss.rpt. The target prints the slacks and fails if OpenSTA stops. It does not fail on a negative slack, and ``signoff`` does not judge the block's timing either.

.. list-table:: Worst slacks of the routed block at the 5 ns period
   :header-rows: 1

   * - Corner
     - Setup slack
     - Hold slack
     - Setup path
   * - tt
     - 2.296 ns
     - 0.530 ns
     - a_reg_0 through all eight adders to SUM of bit 7 at s_reg_7, arriving at 2.860 ns
   * - ss
     - 0.251 ns
     - 1.058 ns
     - b_reg_0 through all eight adders to SUM of bit 7 at s_reg_7, arriving at 4.942 ns

The hold paths are the shortest, from the bit 7 registers through one adder to co_reg. No setup path ends below its required time at either corner, so the total negative slack is 0.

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
     - 0.1774 / 0.0922
     - 11.7 / 11.8
     - 0.2554 / 0.2598
     - 0.2554 / 0.2594
   * - add_1
     - kimira__mfa_1
     - CIN to COUT
     - 0.0786 / 0.0821
     - 12.2
     - 0.2232 / 0.2362
     - 0.2228 / 0.2360
   * - add_2
     - kimira__mfa_1
     - CIN to COUT
     - 0.0806 / 0.0839
     - 12.8
     - 0.2262 / 0.2397
     - 0.2259 / 0.2394
   * - add_3
     - kimira__mfa_1
     - CIN to COUT
     - 0.0835 / 0.0867
     - 14.1
     - 0.2322 / 0.2467
     - 0.2317 / 0.2463
   * - add_4
     - kimira__mfa_1
     - CIN to COUT
     - 0.0895 / 0.0929
     - 16.6
     - 0.2439 / 0.2605
     - 0.2432 / 0.2598
   * - add_5
     - kimira__mfa_1
     - CIN to COUT
     - 0.1014 / 0.1058
     - 11.8
     - 0.2292 / 0.2439
     - 0.2290 / 0.2437
   * - add_6
     - kimira__mfa_1
     - CIN to COUT
     - 0.0789 / 0.0821
     - 12.1 / 12.2
     - 0.2229 / 0.2362
     - 0.2228 / 0.2358
   * - add_7
     - kimira__mfa_2
     - CIN to COUT
     - 0.0804 / 0.0835
     - 2.2
     - 0.1866 / 0.1991
     - 0.1866 / 0.1992
   * - sum
     - 
     - 
     - 
     - 
     - 1.8194 / 1.9221
     - 1.8174 / 1.9196

For example, bit 1 rising sees an input slew of 0.0786 ns and a load of 12.2 fF. The index points around it are slews 0.0531 and 0.1225 ns and loads 8.85 and 23.06 fF, with delays 0.2017, 0.2248 (slews at the smaller load) and 0.2568, 0.2799 (at the larger load) ns. The weights are 0.483, 0.281, 0.149 and 0.087, which gives 0.2232 ns against OpenSTA's 0.2228 ns.

The hand sums and OpenSTA's agree within 0.13% on both edges, and no stage differs by more than 0.3%. OpenSTA takes a slightly smaller delay because it uses the effective capacitance of the routed net, which is less than its total capacitance. A factor of 2 would show at once, and so would exchanged rise and fall tables, since the two sums differ by 5.6%. The chain's eight cell delays take 1.82 ns rising and 1.92 ns falling, 0.23 to 0.24 ns a stage, and the wires between them add 4 ps.

Run time
--------

``make block`` at commit c691e5b took 68 s for the flow with NUM_CORES set to this machine's 8 cores, and ``make blocktiming`` about 1 s for both corners. ``make pinaccess`` took 11 s. CI on a clean clone of commit 0c1532d, pinned to 2 cores with ``taskset -c 0,1``, took 75 s for the block and 30 s for the pin access, and 1,601 s for the whole ``.ci/run``, well inside its 60 minutes. That run gave the same slacks. The other figures on this page come from ``make block`` at commit c691e5b.

What is not checked
-------------------

``signoff run`` checks that the block uses every row cell as now drawn and that its GDS passes the kit's DRC (KLayout and Magic) and LVS. It does not judge the block's timing, antennas or density. The flow's own antenna check found no violation, and the slacks above are OpenSTA's, read from the reports. The block has no island yet: findings 1 to 4 of the first design review stay open with their parts, as doc/design_review.rst says.
