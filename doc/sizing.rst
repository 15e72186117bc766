Sizing of the mirror full adder
===============================

kimira__mfa_1 is the 28-transistor mirror full adder of "Design report of a 28-transistor mirror full adder". This page derives its networks and layout order from that report and gives every width with the run that set it.

Logic
-----

The report's section on the Espresso input and output reduces the truth table to

.. math::

   C_{out} = AB + C(A + B), \qquad Sum = (A + B + C)\,\overline{C_{out}} + ABC

Its section on the pull-up structure inverts both, so that each stage drives an inverted node and an output inverter restores the sense. The carry stage drives con = not(AB + C(A + B)) and the sum stage drives son = not((A + B + C) con + ABC). COUT and SUM are con and son inverted. Both functions are self-dual, so each pull-up is the same series-parallel network as its pull-down with pfets in place of nfets (the mirror). C is the CIN pin.

Networks and graphs
-------------------

In the graph of a network, each node is a diffusion net and each transistor an edge between its two terminals. The n and p graphs of a stage are the same, so one Euler path serves both sides.

.. list-table:: Carry stage (rail is VGND on the n side, VPWR on the p side)
   :header-rows: 1

   * - Device
     - Gate
     - Edge
     - Stack
   * - A1
     - A
     - rail to cn1
     - 2
   * - B1
     - B
     - cn1 to con
     - 2
   * - A2
     - A
     - rail to cn2
     - 2
   * - B2
     - B
     - rail to cn2
     - 2
   * - C
     - CIN
     - cn2 to con
     - 2

The rail and cn2 have three edges each and the other nodes two, so an Euler path runs from the rail to cn2. The layout takes rail, B2, cn2, A2, rail, A1, cn1, B1, con, C, cn2. The CIN transistor is the last edge and joins con, which keeps the CIN devices next to the carry node.

.. list-table:: Sum stage
   :header-rows: 1

   * - Device
     - Gate
     - Edge
     - Stack
   * - A3, B3, C3
     - A, B, CIN
     - rail to sn1
     - 2
   * - CO
     - con
     - sn1 to son
     - 2
   * - A4
     - A
     - rail to sn2
     - 3
   * - B4
     - B
     - sn2 to sn3
     - 3
   * - C4
     - CIN
     - sn3 to son
     - 3

Every node of the sum graph has an even count of edges, so an Euler circuit exists. The layout takes rail, A3, sn1, B3, rail, C3, sn1, CO, son, C4, sn3, B4, sn2, A4, rail. C4 again sits next to the output node son.

Fingers and the stick diagram
-----------------------------

Each device is drawn as its fingers side by side, every finger an edge of its own. On the p side every device has an odd count of fingers (3 or 5), and an odd count of parallel edges keeps a path's parity, so the p strips follow the Euler paths above with each device's fingers together. The carry stage is one unbroken p strip, and the sum stage is one strip from its first A3 finger to its last A4 finger. On the n side every device has two fingers, which leave a strip on the node where they entered, so each n strip is a run of devices that share one node and breaks where that node changes. An n device sits under p fingers of the same gate, so one poly column carries both.

The devices of each gate net stand together, so each group of columns takes one poly strap and one contact. cells/kimira__mfa.stick is the stick diagram: it lists every column, with the p and n diffusion nets on each side and the device that each column gates. kimira.cells.mfa reads it, checks every finger against the sizing table, places the columns on a 0.43 um pitch, and routes the nets in li1 and met1.

Where the finger width changes along a strip, the stick diagram has a column with no gate, and the diffusion steps there, away from every gate. The output inverters stand between diffusion breaks, because their gate contact cannot sit over their own diffusion: a 0.59 um nfet and a 0.985 um pfet leave 0.25 um between the licon.14 and licon.9 limits, which a contact row on the 0.17 um grid does not hit.

The p/n ratio
-------------

Sizing follows the report's rule that every worst-case path has the drive of a reference inverter. The reference inverter has Wn = 0.42 um and Wp = r Wn at L = 0.15 um. The report uses 2.7 for r. Here r is measured with SKY130's models, because the pull-ups are pfet_01v8_hvt.

RATIO_RESULT

Widths
------

A device in a stack of k gets k times the reference width. A width above the finger limit (nfet 0.65 um, pfet 1.0 um) is split into ceil(W / limit) equal fingers, each raised to at least 0.42 um (the smallest width that the kit's models have a bin for) and snapped up to the 5 nm grid.

WIDTH_TABLE

Output inverters
----------------

The output inverters are the rule's one free choice. In a ripple chain COUT drives the next adder's CIN, which carries 2.94 um of nfet gate and r times that of pfet gate. The sweep sizes the x1 output inverter for fan-outs of 1 to 6 into one CIN (nfet width 2.94 um / f) on a ring of 15 schematic adders with A = 1 and B = 0, closed by sky130_fd_sc_hd__nand2_1, at tt, 1.80 V, 25 C, and takes the fan-out with the lowest energy-delay product per stage. The same ring built from sky130_fd_sc_hd__fa_1 is the twin.

SWEEP_TABLE
