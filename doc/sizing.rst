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

.. include:: ../cells/kimira__mfa.stick
   :literal:

Where the finger width changes along a strip, the stick diagram has a column with no gate, and the diffusion steps there, away from every gate. The output inverters stand between diffusion breaks, because their gate contact cannot sit over their own diffusion: a 0.59 um nfet and a 0.985 um pfet leave 0.25 um between the licon.14 and licon.9 limits, which a contact row on the 0.17 um grid does not hit.

The p/n ratio
-------------

Sizing follows the report's rule that every worst-case path has the drive of a reference inverter. The reference inverter has Wn = 0.42 um and Wp = r Wn at L = 0.15 um. The report uses 2.7 for r. Here r is measured with SKY130's models, because the pull-ups are pfet_01v8_hvt.

benches/pn_ratio.sp drives eleven copies of the reference inverter, each into 10 fF, from one ideal 20 ps ramp at tt, 1.80 V, 25 C. A first round spans r = 2.0 to 5.0 in steps of 0.3, a second round spans 0.3 around the crossing in steps of 0.03, and r is interpolated where the 50% rising and falling delays are equal.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - r
     - 3.34
   * - equal delay into 10 fF
     - 65.8 ps
   * - nfet saturation current per um (W = 0.42 um, VGS = VDS = 1.8 V)
     - 441.4 uA
   * - pfet_01v8_hvt saturation current per um (same bias)
     - 132.0 uA
   * - ratio of saturation currents
     - 3.34
   * - ratio of currents at \|VDS\| = 0.9 V
     - 3.55

The current ratio is the second simulation that checks r, and it agrees to 0.01. The agreement is partly a cancellation: over the switching half-swing the pfet loses more current than the nfet (the ratio is 3.55 at 0.9 V), while the wider pfet of the inverter carries a little more current per um than the 0.42 um device. The plan's 3.55 is the ratio at 0.9 V. These figures come from ``python -m kimira.pnratio --run-dir build/pn`` at commit f47dac3.

Widths
------

A device in a stack of k gets k times the reference width. A width above the finger limit (nfet 0.65 um, pfet 1.0 um) is split into ceil(W / limit) equal fingers, each raised to at least 0.42 um (the smallest width that the kit's models have a bin for) and snapped up to the 5 nm grid.

.. list-table:: kimira__mfa_1 at r = 3.34 and fan-out 5
   :header-rows: 1

   * - Devices
     - Kind
     - Width (um)
     - Fingers
   * - MNCA1, MNCB1, MNCA2, MNCB2, MNCC, MNSA1, MNSB1, MNSC1, MNSCO
     - nfet_01v8
     - 0.84
     - 2 x 0.42
   * - MNSA2, MNSB2, MNSC2
     - nfet_01v8
     - 1.26
     - 2 x 0.63
   * - MPCA1, MPCB1, MPCA2, MPCB2, MPCC, MPSA1, MPSB1, MPSC1, MPSCO
     - pfet_01v8_hvt
     - 2.806
     - 3 x 0.94
   * - MPSA2, MPSB2, MPSC2
     - pfet_01v8_hvt
     - 4.208
     - 5 x 0.845
   * - MNCO, MNSO (output inverters)
     - nfet_01v8
     - 0.588
     - 1 x 0.59
   * - MPCO, MPSO (output inverters)
     - pfet_01v8_hvt
     - 1.964
     - 2 x 0.985

That is 26 nfet and 46 pfet fingers. cells/kimira__mfa.sizing.csv holds the table, written by ``python -m kimira.sizing --ratio 3.34 --fanout 5``. kimira.schematic writes cells/kimira__mfa_1.spice from it, one line a finger, and CI rebuilds both and compares them with the committed copies.

Output inverters
----------------

The output inverters are the rule's one free choice. In a ripple chain COUT drives the next adder's CIN, which carries 2.94 um of nfet gate and r times that of pfet gate. The sweep sizes the x1 output inverter for fan-outs of 1 to 6 into one CIN (nfet width 2.94 um / f) on a ring of 15 schematic adders with A = 1 and B = 0, closed by sky130_fd_sc_hd__nand2_1, at tt, 1.80 V, 25 C, and takes the fan-out with the lowest energy-delay product per stage. The same ring built from sky130_fd_sc_hd__fa_1 is the twin.

.. list-table:: Rings at tt, 1.80 V, 25 C, schematic netlists, r = 3.34
   :header-rows: 1

   * - Ring
     - Fan-out
     - Period (ns)
     - Frequency (MHz)
     - Adder power (uW)
     - Energy per adder per cycle (fJ)
     - Stage delay (ps)
     - EDP per stage (fJ ps)
   * - kimira__mfa_1
     - 1
     - 6.046
     - 165.4
     - 575.4
     - 231.9
     - 188.9
     - 43821
   * - kimira__mfa_1
     - 2
     - 5.235
     - 191.0
     - 465.5
     - 162.5
     - 163.6
     - 26578
   * - kimira__mfa_1
     - 3
     - 5.234
     - 191.1
     - 399.6
     - 139.4
     - 163.5
     - 22800
   * - kimira__mfa_1
     - 4
     - 5.333
     - 187.5
     - 362.5
     - 128.9
     - 166.7
     - 21483
   * - kimira__mfa_1
     - 5
     - 5.703
     - 175.4
     - 315.8
     - 120.0
     - 178.2
     - 21394
   * - kimira__mfa_1
     - 6
     - 6.035
     - 165.7
     - 286.1
     - 115.1
     - 188.6
     - 21705
   * - sky130_fd_sc_hd__fa_1 (twin)
     -
     - 4.942
     - 202.4
     - 120.8
     - 39.8
     - 154.4
     - 6145

The period is measured over 8 cycles after 2 cycles of settling. The energy is the adders' own supply power times the period over 15, and the stage delay is the period over 32, counting the NAND as a sixteenth stage. The NAND charges the first adder's CIN from its own supply, so the adder power covers 14 of the 15 CIN loads, and the SUM outputs are unloaded.

Fan-out 5 has the lowest energy-delay product and is the one used. Its margin is small: fan-out 4 is 0.4% worse, and fan-outs 4 to 6 lie within 1.5%, so extraction may change the order. The twin is faster (4.94 ns against 5.70 ns) and takes about a third of the energy per stage, so its energy-delay product is 3.5 times lower. The mirror adder pays for the report's sizing rule: about 70% of the capacitance on CIN belongs to the sum stage, whose three-high stacks are three times the reference width. These figures come from ``python -m kimira.ringsweep --jobs 6 --run-dir build/sweep_doc`` at commit f47dac3, which also wrote doc/sizing_sweep.csv. The run took 6 minutes on 6 workers (28 CPU-minutes), so CI does not repeat it.

Second simulation
-----------------

kimira.stagecheck checks the ring figures at one point with a different simulation. benches/stage_check.sp drives a short chain of adders with A = 1 and B = 0, each loaded by one CIN as in the ring, and measures the middle adder's CIN to COUT delays and its supply charge over a full cycle, and the NAND's delays under the same load. Because the NAND is the only inverting stage, a rising edge crosses all 15 adders and comes back falling, so the period is 2 (15 t_adder + t_nand) with the means of the rising and falling delays.

.. list-table::
   :header-rows: 1

   * - Ring
     - Figure
     - Stage bench
     - Ring sweep
     - Ratio
   * - kimira__mfa_1, fan-out 5
     - period
     - 5.742 ns
     - 5.703 ns
     - 1.007
   * - kimira__mfa_1, fan-out 5
     - energy per adder per cycle
     - 119.9 fJ
     - 120.0 fJ
     - 0.999
   * - sky130_fd_sc_hd__fa_1
     - period
     - 4.946 ns
     - 4.942 ns
     - 1.001
   * - sky130_fd_sc_hd__fa_1
     - energy per adder per cycle
     - 39.7 fJ
     - 39.8 fJ
     - 0.998

``make crosscheck`` runs it (16 s), and ``make test`` fails if either figure of either ring differs from the committed sweep by more than 10%.
