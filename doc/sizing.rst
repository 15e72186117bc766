Sizing of the mirror full adder
===============================

kimira__mfa_1 is the 28-transistor mirror full adder of "Design report of a 28-transistor mirror full adder". This page derives its networks and layout order from that report, sizes each of its two stages against a reference inverter of its own, and gives every width with the run that set it.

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

Every node of the sum graph has an even count of edges, so an Euler circuit exists, for example rail, A3, sn1, B3, rail, C3, sn1, CO, son, C4, sn3, B4, sn2, A4, rail. C4 sits next to the output node son. The drawn order follows from the finger counts and is given with the stick diagram below.

The p/n ratio
-------------

Sizing follows the report's rule that every worst-case path has the drive of a reference inverter, whose pfet is r times as wide as its nfet. The report uses 2.7 for r. Here r is measured with SKY130's models on the 0.42/0.15 um inverter, because the pull-ups are pfet_01v8_hvt.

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

The current ratio is the second simulation that checks r, and it agrees to 0.01. The agreement is partly a cancellation: over the switching half-swing the pfet loses more current than the nfet (the ratio is 3.55 at 0.9 V), while the wider pfet of the inverter carries a little more current per um than the 0.42 um device. The plan's 3.55 is the ratio at 0.9 V. These figures come from ``python -m kimira.study.pnratio --run-dir build/pn`` at commit f47dac3.

Sizing rule per stage
---------------------

The report names the path from Cin to Cout as the one worth widening (its paragraph on the reference inverter), and only the carry stage lies on the ripple path. Each stage therefore has a reference inverter of its own, of strength s: an nfet of W/L = s x 0.42/0.15 and a pfet r times as wide. A device in a stack of k gets k times its stage's reference W/L at L = 0.15 um, so each worst-case path of a stage has the drive of that stage's reference. The kit has no model bin below 0.42 um, so a reference below strength 1 keeps W = 0.42 um and takes a longer L instead, snapped up to the 5 nm grid.

.. list-table:: Reference inverters at r = 3.34
   :header-rows: 1

   * - Strength
     - nfet W/L (um)
     - pfet W/L (um)
   * - 1.25
     - 0.525/0.15
     - 1.754/0.15
   * - 1
     - 0.42/0.15
     - 1.403/0.15
   * - 0.75
     - 0.42/0.20
     - 1.403/0.20
   * - 0.5
     - 0.42/0.30
     - 1.403/0.30

A width above the finger limit (nfet 0.65 um, pfet 1.0 um) is split into ceil(W / limit) equal fingers. A core finger below 0.42 um would have to be raised to the model floor, which makes its path stronger than the stage's other paths, so kimira.sizing refuses any strength that needs it. The sum stage sits at s = 0.5, the lowest strength at which the rule still holds: its 2-stack nfets are then exactly 0.42 um and its 3-stack nfets 0.63 um. At 0.45 the 2-stack nfets would need 0.378 um, and above 0.516 the 3-stack nfets split into two fingers below 0.42 um, so the rule admits the sum stage only between 0.5 and 0.516. The sum stage is off the ripple path, so a stronger sum stage only loads CIN. The carry strength and the output inverters are chosen by the sweep below. An output nfet below 0.42 um is raised to it, and its pfet follows at r times the raised width.

Path currents
-------------

kimira.study.pathcheck checks the rule by simulation. benches/path_check.sp builds every pull-down and pull-up path of both stages at the drawn finger widths from the committed sizing table, with the path's gates on and its far end on the rail, and the stage's reference inverter device beside them. It measures the mean drain current while the output moves from VDD to VDD/2 (n) or from 0 to VDD/2 (p), the current that sets a 50% delay, and compares the weakest path of each stage and side with the reference.

.. list-table:: Weakest paths at tt, 1.80 V, 25 C, carry strength 1, sum strength 0.5
   :header-rows: 1

   * - Stage
     - Side
     - Weakest path
     - Path (uA)
     - Reference (uA)
     - Ratio
   * - carry
     - n
     - A1, B1 (2 x 0.84 um)
     - 208.2
     - 175.5 (0.42/0.15)
     - 1.186
   * - carry
     - p
     - A1, B1 (2 x 2.82 um)
     - 168.5
     - 174.1 (1.403/0.15)
     - 0.968
   * - sum
     - n
     - A3, CO (2 x 0.42 um)
     - 104.1
     - 136.0 (0.42/0.30)
     - 0.765
   * - sum
     - p
     - A4, B4, C4 (3 x 2.12 um)
     - 82.7
     - 85.3 (1.403/0.30)
     - 0.970

The p paths match their references within 3%, which also confirms r at the drawn finger widths. The n paths do not hold the 10% limit. Two short nfets in series lose less to velocity saturation than one device does, so the carry stack is 19% stronger than its 0.42/0.15 reference. A stack is also weaker than one long device, because its upper nfet loses gate drive to the inner node and its threshold rises with the body effect, so the sum stack carries 23% less than the 0.42/0.30 reference. The k times W rule of the report is therefore only a first-order rule for SKY130's nfets. Both misses stand in signoff/pending as sizing:path:carry_n and sizing:path:sum_n, and ``make pathcheck`` (about 7 s, part of ``make test``) fails if a miss is not listed there or a listed one passes. The mean current of the 0.42/0.15 reference nfet (175.5 uA) lies between the 164.6 uA and 185.4 uA that the p/n study's own deck measures at |VDS| = 0.9 V and 1.8 V, which checks the bench against a second simulation.

Study netlists
--------------

A schematic netlist carries no diffusion or wiring capacitance, and a sweep on such netlists chose the first drawn cell, which then ran slower than fa_1 after extraction (design review row 19). The sweep therefore runs on study netlists that kimira.study.estimate writes from a sizing table:

- each finger terminal gets half of a shared diffusion region, 0.14 um wide (half the 0.43 um gate pitch less the 0.15 um poly), as ad = as = 0.14 W and pd = ps = W + 0.28;
- each signal net gets a grounded wiring capacitor of its count of connections (gate fingers and diffusion terminals) times a capacitance per connection.

The capacitance per connection of each net was fitted once, to the coupling capacitors that ``signoff extract`` gave the first drawn cell (both stages at strength 1, fan-out 5, 50 sites, commit 99a15b5). cells/kimira__mfa.wirecap.csv holds it, written by ``python -m kimira.study.estimate calibrate --extracted build/extracted/kimira__mfa_1.spice``. It ranges from 0.10 fF (sp2) to 0.32 fF (B) per connection.

The estimate of that first cell read its ring period 4.7% short of its extraction (8.418 ns against 8.829 ns) and its energy 5.8% low (181.2 fJ against 192.3 fJ), from ``python -m kimira.study.ringsweep --compare build/extracted/kimira__mfa_1.spice`` with the study code of commit 15209ef on the cell of commit 99a15b5.

Sweep
-----

kimira.study.ringsweep runs a ring of 15 adders with A = 1 and B = 0, closed by sky130_fd_sc_hd__nand2_1, at tt, 1.80 V, 25 C, for carry strengths 0.5, 0.75, 1, 1.25 and 1.5 and x1 fan-outs of 2 to 6 into one CIN. In the same run it takes the ring of sky130_fd_sc_hd__fa_1. The mirror adders are study netlists, and fa_1 and the NAND are their netlists from ``signoff extract``. benches/ring15.sp takes 20 ps steps and stops after a count of rising swings of the last COUT, and the period is measured over four cycles after two. The energy is the adders' own supply power times the period over 15, and the stage delay is the period over 32, counting the NAND as a sixteenth stage. The score is the energy per adder per cycle times the stage delay squared, because a ripple chain is judged by its carry delay. Scores within 5% of the lowest, the estimate's error in period, are a tie, and the fastest of them wins.

.. list-table:: Rings at tt, 1.80 V, 25 C (mirror adders estimated, fa_1 extracted)
   :header-rows: 1

   * - Carry strength
     - Fan-out
     - Period (ns)
     - Energy per adder per cycle (fJ)
     - Stage delay (ps)
     - Score (fJ ns\ :sup:`2`)
   * - fa_1
     - 
     - 8.710
     - 68.9
     - 272.2
     - 5.102
   * - 0.5
     - 2
     - 7.868
     - 129.3
     - 245.9
     - 7.818
   * - 0.5
     - 3
     - 7.985
     - 109.8
     - 249.5
     - 6.834
   * - 0.5
     - 4
     - 8.230
     - 106.3
     - 257.2
     - 7.032
   * - 0.5
     - 5
     - 8.230
     - 106.3
     - 257.2
     - 7.032
   * - 0.5
     - 6
     - 8.230
     - 106.3
     - 257.2
     - 7.032
   * - 0.75
     - 2
     - 6.848
     - 143.7
     - 214.0
     - 6.580
   * - 0.75
     - 3
     - 7.048
     - 124.1
     - 220.2
     - 6.022
   * - 0.75
     - 4
     - 7.572
     - 117.2
     - 236.6
     - 6.564
   * - 0.75
     - 5
     - 7.572
     - 117.2
     - 236.6
     - 6.564
   * - 0.75
     - 6
     - 7.572
     - 117.2
     - 236.6
     - 6.564
   * - 1
     - 2
     - 6.454
     - 162.5
     - 201.7
     - 6.612
   * - 1
     - 3
     - 6.698
     - 141.4
     - 209.3
     - 6.194
   * - 1
     - 4
     - 7.150
     - 130.4
     - 223.4
     - 6.511
   * - 1
     - 5
     - 7.441
     - 127.8
     - 232.5
     - 6.912
   * - 1
     - 6
     - 7.441
     - 127.8
     - 232.5
     - 6.912
   * - 1.25
     - 2
     - 6.163
     - 179.4
     - 192.6
     - 6.655
   * - 1.25
     - 3
     - 6.373
     - 161.3
     - 199.1
     - 6.398
   * - 1.25
     - 4
     - 6.931
     - 144.8
     - 216.6
     - 6.795
   * - 1.25
     - 5
     - 7.492
     - 139.6
     - 234.1
     - 7.651
   * - 1.25
     - 6
     - 7.492
     - 139.6
     - 234.1
     - 7.651
   * - 1.5
     - 2
     - 5.863
     - 196.4
     - 183.2
     - 6.595
   * - 1.5
     - 3
     - 6.198
     - 175.7
     - 193.7
     - 6.593
   * - 1.5
     - 4
     - 6.680
     - 159.3
     - 208.8
     - 6.943
   * - 1.5
     - 5
     - 7.243
     - 153.6
     - 226.3
     - 7.870
   * - 1.5
     - 6
     - 7.546
     - 151.4
     - 235.8
     - 8.421

Carry strength 0.75 at fan-out 3 has the lowest score (6.022). Carry strength 1 at fan-out 3 scores 2.9% higher (6.194) and runs 5% faster (6.698 ns against 7.048 ns), so the tie makes it the chosen point. At fan-outs above 3 the weaker carry strengths reach the 0.42 um output floor, where neighbouring rows repeat. These figures come from ``python -m kimira.study.ringsweep --jobs 5 --ratio 3.34 --run-dir build/sweep`` at commit 8f842f7, which also wrote doc/sizing_sweep.csv (6 minutes 24 s on 5 workers, 29 CPU-minutes). It needs the extracted fa_1 and nand2_1 in build/extracted, which ``make extract`` writes, and it stays out of CI.

Widths
------

.. list-table:: kimira__mfa_1 at r = 3.34, carry strength 1, sum strength 0.5 and fan-out 3
   :header-rows: 1

   * - Devices
     - Kind
     - Width (um)
     - Fingers
   * - MNCA1, MNCB1, MNCA2, MNCB2, MNCC
     - nfet_01v8
     - 0.84
     - 2 x 0.42
   * - MPCA1, MPCB1, MPCA2, MPCB2, MPCC
     - pfet_01v8_hvt
     - 2.806
     - 3 x 0.94
   * - MNSA1, MNSB1, MNSC1, MNSCO
     - nfet_01v8
     - 0.42
     - 1 x 0.42
   * - MPSA1, MPSB1, MPSC1, MPSCO
     - pfet_01v8_hvt
     - 1.403
     - 2 x 0.705
   * - MNSA2, MNSB2, MNSC2
     - nfet_01v8
     - 0.63
     - 1 x 0.63
   * - MPSA2, MPSB2, MPSC2
     - pfet_01v8_hvt
     - 2.104
     - 3 x 0.705
   * - MNCO, MNSO (output inverters)
     - nfet_01v8
     - 0.63
     - 1 x 0.63
   * - MPCO, MPSO (output inverters)
     - pfet_01v8_hvt
     - 2.104
     - 3 x 0.705

That is 19 nfet and 38 pfet fingers. CIN carries 1.89 um of nfet gate, against 2.94 um in the first cell. kimira__mfa_2 has the same core with the output inverters doubled. cells/kimira__mfa.sizing.csv holds both cells, written by ``python -m kimira.sizing --ratio 3.34 --carry 1 --fanout 3``. kimira.schematic writes the schematics from it, one line a finger, and CI rebuilds all three files and compares them with the committed copies.

Fingers and the stick diagram
-----------------------------

Each device is drawn as its fingers side by side, every finger an edge of its own. An odd count of parallel fingers keeps a path's parity and an even count leaves the strip on the node where it entered. On the p side the carry stage (three fingers a device) runs from the rail to cp2, the sum stage from son to the rail, and each output inverter (three fingers) from the rail to its output. Four strips that each end at a different net can join only in pairs at the rail, so the cell has one diffusion break. The strips are the COUT inverter and the carry stage, then the sum stage and the SUM inverter. The carry stage takes rail, B2, cp2, A2, rail, A1, cp1, B1, con, C, cp2, with C next to the carry node. The sum stage starts at son with one CO finger, takes the two fingers of each of C3, B3 and A3 between sp1 and the rail, returns to son through the second CO finger, and then climbs the three-high stack through C4, B4 and A4 to the rail, with C4 next to son. A column with no gate steps the p diffusion from the inverter's 0.705 um to the carry stage's 0.94 um. An n device sits under p fingers of the same gate, so one poly column carries both, and where the n width changes the n strip breaks or steps under a column with no n device.

.. include:: ../cells/kimira__mfa.stick
   :literal:

The devices of each gate net stand together, so each group of columns takes one poly strap and one contact. A contact pad on a neighbouring column of another group breaks poly.2, so the generator (kimira.layout.cell) back-tracks when an early contact leaves a later group no room. In the sum strip the first CO contact moves into the gap of the diffusion break. The cell is 41 gate columns on a 0.43 um pitch, 40 sites (18.40 um) wide, and the router needs 42 passes.

Second simulation
-----------------

The estimate of the chosen point was run against its own extraction with ``python -m kimira.study.ringsweep --compare build/extracted/kimira__mfa_1.spice`` at commit a66939f.

.. list-table:: Chosen point at tt, 1.80 V, 25 C
   :header-rows: 1

   * - Figure
     - Estimated
     - Extracted
     - Ratio
   * - period
     - 6.698 ns
     - 7.070 ns
     - 0.947
   * - energy per adder per cycle
     - 141.4 fJ
     - 157.3 fJ
     - 0.899

The period is within 10%, and the energy misses 10% by 0.1 point. The drawn cell has more on son than the calibration predicts, because son runs across the sum strip to the SUM inverter (4.4 fF of wiring against 2.5 fF estimated), and its n diffusion of sn2 and sn3 runs on under two p-only columns (0.72 um\ :sup:`2` each against 0.18 um\ :sup:`2`). The miss stands in signoff/pending as sizing:estimate:energy.

kimira.study.stagecheck checks the sweep's figures at the chosen point with another bench. benches/stage_check.sp drives a short chain of adders with A = 1 and B = 0, each loaded by one CIN as in the ring, and measures the middle adder's CIN to COUT delays and its supply charge over a full cycle, and the NAND's delays under the same load. Because the NAND is the only inverting stage, a rising edge crosses all 15 adders and comes back falling, so the period is 2 (15 t_adder + t_nand) with the means of the rising and falling delays. ``make crosscheck`` runs it on the same study netlist and extracted kit cells (15 s), and ``make test`` fails if either figure of either ring differs from the committed sweep by more than 10%.

.. list-table::
   :header-rows: 1

   * - Ring
     - Figure
     - Stage bench
     - Ring sweep
     - Ratio
   * - kimira__mfa_1, carry strength 1, fan-out 3
     - period
     - 6.723 ns
     - 6.698 ns
     - 1.004
   * - kimira__mfa_1, carry strength 1, fan-out 3
     - energy per adder per cycle
     - 141.7 fJ
     - 141.4 fJ
     - 1.002
   * - sky130_fd_sc_hd__fa_1
     - period
     - 8.741 ns
     - 8.710 ns
     - 1.004
   * - sky130_fd_sc_hd__fa_1
     - energy per adder per cycle
     - 69.1 fJ
     - 68.9 fJ
     - 1.003

After extraction
----------------

The adder_ring bench of the specification (benches/adder_ring.sp) runs both rings in one deck on the netlists from ``signoff extract``, fed from {vdd}, and kimira.benches.adderring turns its measures into the figures. ``signoff run signoff/kimira.toml`` gave these at commit 184aa43.

.. list-table:: Rings of 15 adders and nand2_1, both adders extracted
   :header-rows: 1

   * - Corner
     - kimira__mfa_1 period
     - fa_1 period
     - Period ratio (at most 0.9)
     - kimira__mfa_1 energy
     - fa_1 energy
     - Energy ratio (stretch, at most 2)
   * - tt, 1.80 V, 25 C
     - 7.070 ns
     - 8.709 ns
     - 0.812
     - 157.3 fJ
     - 68.8 fJ
     - 2.29
   * - ss, 1.60 V, 100 C
     - 11.61 ns
     - 14.94 ns
     - 0.777
     - 125.6 fJ
     - 54.5 fJ
     - 2.31

The mirror ring now beats the fa_1 ring by 19% at tt and 22% at ss, against 1% slower and 4% faster for the first cell, and it takes 15% less energy than the first cell. It still takes 2.3 times fa_1's energy per adder per cycle, so the stretch row is missed (stretch:spec:adder_ring_energy in signoff/pending). kimira__mfa_1 is 40 sites (50.05 um\ :sup:`2`) against fa_1's 16 sites (20.02 um\ :sup:`2`). The study's ring deck on the same extracted netlists gave 7.070 ns and 157.3 fJ for the mirror ring and 8.710 ns and 68.9 fJ for fa_1, which checks the bench's figures with a second deck.
