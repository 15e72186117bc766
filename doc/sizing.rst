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

The report names the path from Cin to Cout as the one worth widening (its paragraph on the reference inverter), and only the carry stage lies on the ripple path. Each stage therefore has a reference inverter of its own, of strength s, with an nfet of W/L = s x 0.42/0.15. The kit has no model bin below 0.42 um, so a reference below strength 1 keeps W = 0.42 um and takes a longer L instead, snapped up to the 5 nm grid (0.42/0.375 at s = 0.4).

The stage's target current I_ref(s) is that nfet's mean drain current while its drain moves from VDD to VDD/2 with the gate on, the current that sets a 50% delay. Every worst-case pull-down path and every worst-case pull-up path of the stage must carry I_ref(s) within 10%. The pull-ups are held to the nfet's current and not to a pfet reference, because r was measured at L = 0.15 um, and a pfet reference at the longer L of a weak stage carries only 0.59 to 0.87 of its nfet's current. A sum stage whose pull-ups matched such a reference would rise about 1.7 times slower than it falls.

Two short nfets in series lose less to velocity saturation than one device of twice the length, and the upper device of a stack loses gate drive to the inner node and gains threshold from the body effect. So k times the reference W/L, the report's rule, misses the target by up to 23% in SKY130. Every stack is therefore sized by simulation, for every strength that the study visits.

Stack widths
------------

kimira.study.widths builds one path of each stack height in benches/stack_width.sp, at every finger count from one to six, with the path's gates on and its far end on the rail, and the stage's reference nfet beside them. Each finger count gets a bisection of fixed count over the finger width that the models and the row allow: two rounds measure the ends and seven rounds halve the bracket down to one 5 nm grid step, and the grid width whose current lies closest to I_ref(s) is kept. The finger limits are 0.65 um for nfets and 0.975 um for pfets, and no finger is ever asked for below 0.42 um. Each stage strength is one ngspice session, which loads the models once and then takes every round through ``alterparam``, and a pool of workers runs the sessions.

The finger count is chosen by current, not by width, because two fingers of W/2 carry 9 to 15% less than one device of W. Counts whose currents lie within 2% of the best are a tie, and the fewest fingers win, because every finger adds a column to the cell. Without the tie the search drew the carry pull-ups at strength 1 as five fingers of 0.595 um (1.003 of the target) instead of three of 0.975 um (0.995). A strength at which some stack cannot reach I_ref(s) within 10% at any finger count is refused.

.. list-table:: Stack widths at tt, 1.80 V, 25 C (cells/kimira__mfa.widths.csv)
   :header-rows: 1

   * - Stage
     - Strength
     - I_ref (uA)
     - nfet stack
     - pfet stack
   * - carry
     - 0.5
     - 136.0
     - 2-high: 1 x 0.55 um (0.994)
     - 2-high: 3 x 0.755 um (0.998)
   * - carry
     - 0.75
     - 159.0
     - 2-high: 1 x 0.62 um (0.996)
     - 2-high: 3 x 0.885 um (0.999)
   * - carry
     - 1
     - 175.5
     - 2-high: 1 x 0.65 um (0.959)
     - 2-high: 3 x 0.975 um (0.995)
   * - carry
     - 1.25
     - 219.2
     - 2-high: 2 x 0.44 um (0.997)
     - 2-high: 4 x 0.915 um (0.999)
   * - carry
     - 1.5
     - 270.3
     - 2-high: 2 x 0.55 um (1.000)
     - 2-high: 5 x 0.905 um (1.002)
   * - sum
     - 0.4
     - 114.5
     - 2-high: 1 x 0.46 um (0.998), 3-high: 1 x 0.63 um (0.996)
     - 2-high: 2 x 0.96 um (1.001), 3-high: 3 x 0.975 um (0.997)

The figure in parentheses is the stack's current over I_ref(s). At carry strength 1 the two-high nfet would need about 0.672 um, which cannot be drawn: one finger stops at 0.65 um, and two fingers of that total would fall below the model floor. One finger of 0.65 um is 4.1% weak, inside the rule. The two-high nfet needs 0.552, 0.622 and 0.672 um at strengths 0.5, 0.75 and 1, so no single factor per stage serves the sweep.

The sum stage is off the ripple path, so a smaller sum stage only unloads CIN, and the sweep could not choose its strength by speed or energy. Its strength is the lowest on a grid of 0.05 at which every sum stack reaches I_ref(s) within 10% with no finger held at the 0.42 um floor. The study scans 0.3 to 0.6. At 0.3 the two-high nfet, held at 0.42 um, carries 1.17 times the target and the strength is refused. At 0.35 it carries 1.021 times the target, inside the 10% but only because the floor holds it, so the rule stops there. The sum stage therefore sits at strength 0.4. kimira.sizing checks that the sum strength it is given is that lowest strength of the committed table, and that the scan reaches a strength below it.

``python -m kimira.study.widths`` wrote the table at commit 517dcaa in 41 s on 8 cores (carry strengths 0.5 to 1.5, sum strengths 0.3 to 0.6). It stays out of CI, and ``make pathcheck`` checks its result on the drawn fingers instead.

Path currents
-------------

kimira.study.pathcheck checks the rule apart from the search. benches/path_check.sp builds every pull-down and pull-up path of both stages at the drawn finger widths of the committed sizing table, with the path's gates on and its far end on the rail, and each stage's reference nfet beside them. It measures the same mean current and compares the weakest path of each stage and side with I_ref(s).

.. list-table:: Weakest paths of kimira__mfa_1 at tt, 1.80 V, 25 C, carry strength 1, sum strength 0.4
   :header-rows: 1

   * - Stage
     - Side
     - Weakest path
     - Path (uA)
     - I_ref (uA)
     - Ratio
   * - carry
     - n
     - A1, B1 (1 x 0.65 um each)
     - 168.3
     - 175.5 (0.42/0.15)
     - 0.959
   * - carry
     - p
     - A1, B1 (3 x 0.975 um each)
     - 174.6
     - 175.5
     - 0.995
   * - sum
     - n
     - A2, B2, C2 (1 x 0.63 um each)
     - 114.0
     - 114.5 (0.42/0.375)
     - 0.996
   * - sum
     - p
     - A2, B2, C2 (3 x 0.975 um each)
     - 114.2
     - 114.5
     - 0.997

Every path lies within 10%, so the rule of the statement of work holds on every worst-case path. These figures come from ``make pathcheck`` (about 8 s, part of ``make test``) at commit 9b400d9. It fails if a path misses the limit and is not listed in signoff/pending, or if a listed path passes. The mean current of the 0.42/0.15 reference nfet (175.5 uA) lies between the 164.6 uA and 185.4 uA that the p/n study's own deck measures at VDS = 0.9 V and 1.8 V, which checks the bench against a second simulation.

Study netlists
--------------

A schematic netlist carries no diffusion or wiring capacitance, and a sweep on such netlists chose the first drawn cell, which then ran slower than fa_1 after extraction (design review row 19). The sweep therefore runs on study netlists that kimira.study.estimate writes from a sizing table:

- each finger terminal gets half of a shared diffusion region, 0.14 um wide (half the 0.43 um gate pitch less the 0.15 um poly), as ad = as = 0.14 W and pd = ps = W + 0.28;
- each signal net gets a grounded wiring capacitor of its count of connections (gate fingers and diffusion terminals) times a capacitance per connection.

The capacitance per connection of each net is fitted to the coupling capacitors that ``signoff extract`` gives the drawn cell, so the fit follows the layout style. cells/kimira__mfa.wirecap.csv holds the fit to the cell drawn at the chosen point, written by ``python -m kimira.study.estimate calibrate --extracted build/extracted/kimira__mfa_1.spice`` at commit f482308. It ranges from 0.01 fF (cn1, which has no wiring) to 0.63 fF (SUM, which crosses half the cell in met1) per connection.

Sweep
-----

kimira.study.ringsweep runs a ring of 15 adders with A = 1 and B = 0, closed by sky130_fd_sc_hd__nand2_1, at tt, 1.80 V, 25 C, for carry strengths 0.5, 0.75, 1, 1.25 and 1.5 and x1 fan-outs of 2 to 6 into one CIN. In the same run it takes the ring of sky130_fd_sc_hd__fa_1. The mirror adders are study netlists, and fa_1 and the NAND are their netlists from ``signoff extract``. benches/ring15.sp takes 20 ps steps and stops after a count of rising swings of the last COUT, and the period is measured over four cycles after two. The energy is the adders' own supply power times the period over 15, and the stage delay is the period over 32, counting the NAND as a sixteenth stage. The score is the energy per adder per cycle times the stage delay squared, because a ripple chain is judged by its carry delay. Scores within 5% of the lowest, the estimate's error in period, are a tie, and the fastest of them wins.

Every point is judged before its ring runs. Its sizing table is built from the stack widths, and the point is refused when its carry strength is refused, when it needs more sites than the budget of kimira__mfa_1 (36), or when the path check fails on it. The site count takes 0.43 um for each pfet finger, 0.475 um at each end of the strip and 0.52 um for each step of the pfet finger width, which the p side needs wherever two finger widths meet.

.. list-table:: Points of the sweep at tt, 1.80 V, 25 C
   :header-rows: 1

   * - Carry strength
     - Fan-out
     - Sites
     - Result
   * - 0.5
     - 2, 3 to 6
     - 40, 38
     - refused, over budget
   * - 0.75
     - 2, 3, 4 to 6
     - 39, 37, 38
     - refused, over budget
   * - 1
     - 2, 4 to 6
     - 38, 37
     - refused, over budget
   * - 1
     - 3
     - 36
     - simulated: 7.121 ns, 147.0 fJ, score 7.282 fJ ns\ :sup:`2`
   * - 1.25
     - 2 to 6
     - 43 to 47
     - refused, over budget
   * - 1.5
     - 2 to 6
     - 48 to 52
     - refused, over budget
   * - fa_1
     -
     - 16
     - simulated: 8.710 ns, 68.9 fJ, score 5.102 fJ ns\ :sup:`2`

Only carry strength 1 at fan-out 3 fits the budget, so it is the chosen point. Below strength 1 the carry pull-ups are narrower than the sum stage's, and the p strip needs a width step. At other fan-outs the output pfets leave the common width (three fingers at fan-out 2, fingers of 0.73 um or less above fan-out 3). Above strength 1 the carry stage needs four or five pfet fingers a device. The sum stage alone takes 17 pfet fingers, because its pull-ups carry the nfet reference's current, where the plan's count assumed 14. These figures come from ``python -m kimira.study.ringsweep --jobs 8 --ratio 3.34 --run-dir build/sweep`` at commit f482308, which also wrote doc/sizing_sweep.csv in about 2 minutes, the 24 refused points taking no ring. It needs the extracted fa_1 and nand2_1 in build/extracted, which ``make extract`` writes, and it stays out of CI.

Widths
------

.. list-table:: kimira__mfa_1 at r = 3.34, carry strength 1, sum strength 0.4 and fan-out 3
   :header-rows: 1

   * - Devices
     - Kind
     - Fingers
   * - MNCA1, MNCB1, MNCA2, MNCB2, MNCC
     - nfet_01v8
     - 1 x 0.65 um
   * - MPCA1, MPCB1, MPCA2, MPCB2, MPCC
     - pfet_01v8_hvt
     - 3 x 0.975 um
   * - MNSA1, MNSB1, MNSC1, MNSCO
     - nfet_01v8
     - 1 x 0.46 um
   * - MPSA1, MPSB1, MPSC1, MPSCO
     - pfet_01v8_hvt
     - 2 x 0.975 um (searched 0.96 um)
   * - MNSA2, MNSB2, MNSC2
     - nfet_01v8
     - 1 x 0.63 um
   * - MPSA2, MPSB2, MPSC2
     - pfet_01v8_hvt
     - 3 x 0.975 um
   * - MNCO, MNSO (output inverters)
     - nfet_01v8
     - 1 x 0.58 um
   * - MPCO, MPSO (output inverters)
     - pfet_01v8_hvt
     - 2 x 0.975 um (r x 0.58 um is 2 x 0.97 um)

That is 14 nfet and 36 pfet fingers. CIN carries 1.74 um of nfet gate, against 1.89 um before and 2.94 um in the first cell. The output inverters follow the fan-out rule: the nfet is CIN's nfet width over the fan-out, split into fingers of at most 0.65 um and raised to at least 0.42 um, and the pfet is r times that nfet. kimira.sizing then draws every finger of one kind within 3% of the widest at the widest width, so that the p side is one strip with no width step, and the path check measures the raised fingers as drawn. kimira__mfa_2 has the same core with the output inverters doubled, 2 x 0.58 um and 4 x 0.975 um. cells/kimira__mfa.sizing.csv holds both cells, written by ``python -m kimira.sizing --ratio 3.34 --carry 1 --sum 0.4 --fanout 3``. kimira.schematic writes the schematics from it, one line a finger, and CI rebuilds all three files and compares them with the committed copies.

The pfet finger limit is 0.975 um and not the plan's 1.0 um. A column that holds both an nfet of 0.65 um and a pfet takes its gate contact in the row at 1.19 um, and a pfet of 0.98 um brings the p diffusion within 0.23 um of that contact, 5 nm short of licon.9 with psd.5a.

Fingers and the stick diagram
-----------------------------

Each device is drawn as its fingers side by side, every finger an edge of its own, and every pfet finger is 0.975 um wide, so the p side of the cell is one diffusion strip with no break and no width step. The carry stage has three pfet fingers a device, so VPWR and cp2 have an odd count of edges and the carry stage runs from VPWR to cp2. The sum stage runs from son to VPWR for the same reason. The output inverters have two pfet fingers each and join the strip at any VPWR region. The strip therefore starts on son at the left edge and ends on cp2 at the right edge, and every junction in it is on VPWR.

The n side follows three rules. n diffusion is drawn only under columns that hold an nfet finger, so the strip breaks under columns with pfets alone and no inner node gets diffusion that no device uses. Two n pieces lie at least two columns apart, which keeps difftap.3 between them. The fingers of one n piece are of one width, because two fingers of different widths would need a column for a width step. An nfet sits under a pfet finger of the same gate, so one poly column carries both. A unit test checks the first rule on both committed adders, and that every column of theirs holds a pfet finger.

An inner node is left without a contact only when exactly two single-finger devices share it in one region (design review row M1). That holds for cn1, between A1 and B1 of the carry stage, and for sn2, between A2 and B2 of the sum stage's three-high stack. Every other inner node is contacted and wired, because LVS merges parallel devices only. The CIN devices of the carry stage sit next to the carry node, and the three p regions of con lie within four columns of each other.

The devices of each gate net that stand together take one poly strap and one contact. Two contact pads never fit on neighbouring columns (a pad is 0.27 um wide on a 0.43 um pitch, and poly.2 asks for 0.21 um), so a gate group of one column needs a group of two or more, or a gap, beside it. The order of the columns was chosen from randomised Euler trails of both stages, with the output inverters placed at every VPWR region, keeping the orders that meet these rules, ranked by the reach of con, then son. The best ranked order routed in the cell, but SUM then had its pin under the routed block's KAPWR strip (see below), and with the pin moved the cell no longer routed. The 40 best orders were drawn with the generator, six routed both cells, and of those the committed order gives the least wiring on con and son. That search was a probe script and is not committed. The stick diagram, which the generator reads, is the committed result.

A pin with no gate (COUT and SUM) takes its n contact stub, every piece of a pin net's met1 is part of the pin in the LEF, and the cells' mcons are obstructions there. The routed block draws a met2 KAPWR strip along every row at 2.21 um, right over the p contact row. With SUM's pin drawn on its p stub and its own met1 given as an obstruction, the block's detailed router kept 21 shorts on the SUM nets through ten iterations, running them over the VPWR rail. The flop had already moved its D pin to the n stub for the same strip.

.. include:: ../cells/kimira__mfa.stick
   :literal:

kimira__mfa_1 is 36 gate columns on a 0.43 um pitch, 35 sites (16.10 um) wide, and the router needs 49 passes. kimira__mfa_2 is 40 columns, 39 sites (17.94 um), routed in 82 passes.

.. list-table:: Wiring of the switched nets from ``signoff extract`` (``make wiring``)
   :header-rows: 1

   * - Net
     - kimira__mfa_1 (fF)
     - kimira__mfa_2 (fF)
     - first drawn kimira__mfa_1 (fF)
   * - con
     - 2.69
     - 3.03
     - 5.6
   * - son
     - 3.01
     - 3.40
     - 4.4
   * - whole cell
     - 26.46
     - 29.32
     - 29.7

sky130_fd_sc_hd__fa_1 has 12.44 fF in all. con of kimira__mfa_1 is within the 3 fF of the plan, and son misses it by 0.01 fF. The order that gave 2.52 and 2.80 fF is the one whose SUM the routed block could not reach. In kimira__mfa_2 the doubled inverters add two pfet columns each between the stages' nodes. The three misses stand in signoff/pending as sizing:wiring rows with their values. ``make wiring`` (kimira.study.wiring) reads these figures from build/extracted in every CI run and fails on a net over 3 fF that is not listed there.

Second simulation
-----------------

The estimate of the chosen point was run against its own extraction with ``python -m kimira.study.ringsweep --compare build/extracted/kimira__mfa_1.spice`` at commit f482308.

.. list-table:: Chosen point at tt, 1.80 V, 25 C
   :header-rows: 1

   * - Figure
     - Estimated
     - Extracted
     - Ratio
   * - period
     - 7.121 ns
     - 7.228 ns
     - 0.985
   * - energy per adder per cycle
     - 147.0 fJ
     - 152.3 fJ
     - 0.965

Both figures are within 10%. The calibration was fitted to this cell, so the comparison checks the diffusion half of the estimate and the form of the wiring model, and not the fit itself.

kimira.study.stagecheck checks the sweep's figures at the chosen point with another bench. benches/stage_check.sp drives a short chain of adders with A = 1 and B = 0, each loaded by one CIN as in the ring, and measures the middle adder's CIN to COUT delays and its supply charge over a full cycle, and the NAND's delays under the same load. Because the NAND is the only inverting stage, a rising edge crosses all 15 adders and comes back falling, so the period is 2 (15 t_adder + t_nand) with the means of the rising and falling delays. ``make crosscheck`` runs it on the same study netlist and extracted kit cells (21 s at commit f482308, whose figures are below), and ``make test`` fails if either figure of either ring differs from the committed sweep by more than 10%.

.. list-table::
   :header-rows: 1

   * - Ring
     - Figure
     - Stage bench
     - Ring sweep
     - Ratio
   * - kimira__mfa_1, carry strength 1, fan-out 3
     - period
     - 7.162 ns
     - 7.121 ns
     - 1.006
   * - kimira__mfa_1, carry strength 1, fan-out 3
     - energy per adder per cycle
     - 147.0 fJ
     - 147.0 fJ
     - 1.000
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

The adder_ring bench of the specification (benches/adder_ring.sp) runs both rings in one deck on the netlists from ``signoff extract``, fed from {vdd}, and kimira.benches.adderring turns its measures into the figures. ``signoff run signoff/kimira.toml`` gave these at commit 6d898ad.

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
     - 7.228 ns
     - 8.709 ns
     - 0.830
     - 152.3 fJ
     - 68.9 fJ
     - 2.21
   * - ss, 1.60 V, 100 C
     - 11.49 ns
     - 14.94 ns
     - 0.769
     - 121.8 fJ
     - 54.5 fJ
     - 2.24

The mirror ring beats the fa_1 ring by 17% at tt and 23% at ss. The cell drawn before this sizing ran at 0.812 and 0.777 of fa_1 and took 2.29 and 2.31 times its energy. Its carry pull-down was 19% stronger than the rule allows, which made it faster at tt, while the measured widths and the compacted layout take 3% less energy per adder. The energy ratio still misses the stretch bound of 2 (stretch:spec:adder_ring_energy in signoff/pending). kimira__mfa_1 is 35 sites (43.79 um\ :sup:`2`) against fa_1's 16 sites (20.02 um\ :sup:`2`) and the earlier cell's 40. The study's ring deck on the same extracted netlists gave 7.228 ns and 152.3 fJ for the mirror ring and 8.710 ns and 68.9 fJ for fa_1 (the comparison above), which checks the bench's figures with a second deck.
