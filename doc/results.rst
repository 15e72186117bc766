Results
=======

This document compares the mirror adders with the kit's own adders, and the retention flip-flop with sky130_fd_sc_hd__dfxtp_1. The adders' figures of kimira__mfa_1 and kimira__mfa_2 come from their Liberty files, which kimira.char writes from ngspice runs on the netlists that ``signoff extract`` writes from the drawn layouts. The figures of sky130_fd_sc_hd__fa_1 and fa_2 come from the kit's Liberty files at the same corners (sky130_fd_sc_hd__tt_025C_1v80 and sky130_fd_sc_hd__ss_100C_1v60).

Adders
------

How the Liberty is made
~~~~~~~~~~~~~~~~~~~~~~~

Each cell is characterised at the two corners of the specification on the kit's own 7 by 7 index of input slew and output load for the same adder (fa_1 for kimira__mfa_1, fa_2 for kimira__mfa_2), so every entry can be read against the kit's at the same point. Delays are taken at 50% and slews from 20% to 80%, with a straight input ramp whose 20% to 80% time is the index slew.

One ngspice process runs every arc of one cell at one corner. Its circuit holds a single copy of the cell, and each transient drives one input with one ramp at one load in one state of the two side inputs, with both outputs loaded at that index: 1,176 transients a cell and corner. An earlier layout put 28 copies (four side states by seven loads) into each of 42 transients, but one such transient took 15.5 s at ss on kimira__mfa_1, while the same 28 points as one-copy transients in one process took 3.9 s. The outputs of different loads switch at different times, and every copy steps through every other copy's edges. A table entry is the slowest of the side states that its arc allows, and a slew entry is the slew of that same side state. SUM has one arc of each sense for every input, each with its ``when``. The other input's side states give the other sense, so they get the other arc. A loaded COUT moved the SUM delay by under 1% (3.7 ps of 559 ps at a load of 0.157 pF), so one transient serves both outputs.

Pin capacitance is the charge that the input source delivers over a whole edge at the smallest slew and load, divided by the swing, averaged over the side states. The charge is read from a meter on each input source, a current-controlled current source into a 1 F capacitor, whose charge the step control holds to its tolerance. Integrating the source current with ``meas integ`` instead gave rise and fall capacitances up to 25% apart at ss (8.69 and 13.80 fF on CIN of kimira__mfa_1 at commit 10043fd), because the timepoints around the edge were too sparse. The meters also tighten the steps around each edge for the supply energy, which moved by up to 11% at ss (5 fJ on a falling edge of 70 fJ) and by under 0.5% at tt. Internal energy is the supply energy of a transient over the edge, less its leakage over the same time and less the CV\ :sup:`2` of each load that a rising output charged. It is written into every arc that the edge takes. Leakage is the supply current of each input state in an operating point at gmin = 1e-15 S, because ngspice's default gmin of 1e-12 S adds several times the cell's own leakage.

The transients use ``reltol=1e-4 trtol=0.2`` and a largest step of 300 ps, because the measure commands interpolate linearly between timepoints. With ngspice's defaults the 20% and 80% crossings of the fastest edges moved by up to 26 ps, and with ``trtol=1`` by up to 5 ps, against runs with steps of 2 ps or less. With ``trtol=0.2`` the largest errors seen were 0.06 ps in delay and 0.5 ps in slew at the 10 ps input slew at tt, and 0.6 ps (1.4%) in slew at 0.224 ns and 0.5 fF at ss. Each output gets the input ramp plus the kit adder's slowest delay plus slew at that input slew to settle. A missing, garbled or out-of-order measurement, or an output that is not within 10% of its rail at the end of its window, stops the run with the cell, arc, side state and point named.

An edge that switches both outputs puts the same supply energy into the COUT arc and the SUM arc, as ``signoff`` defines a pin's energy, so a power analysis that adds the output pins counts such an edge up to twice. The power per stage of the structures is taken from their benches, not from these tables.

You can run it again with ``make char``, which runs:

.. code-block:: sh

   .venv/bin/python -m kimira.char.run --cells kimira__mfa_1 kimira__mfa_2 kimira__rdfxtp_1 --jobs $(nproc)
   .venv/bin/python -m kimira.char.verilog --lib build/lib/kimira__tt_025C_1v80.lib

Each run prints its time for every cell and corner. ``make char`` on the tree of commit 21a4a9d, the first with one copy a transient, took 289 s on this machine's 8 cores (Intel Xeon at 2.0 GHz), and 265 s in CI on a clean clone of commit b6c249d: 191 s for kimira__mfa_1 at tt, 208 s at ss, 227 s and 229 s for kimira__mfa_2, and 220 s and 253 s for kimira__rdfxtp_1. Against the Liberty of the 28-copy run, the delays of kimira__mfa_1 at ss moved by at most 1.3 ps (0.14%) and its slews by at most 2.4 ps, and its pin capacitances and leakage by under 0.01%. The 28-copy characteriser took 1,514 s for the adders alone in CI's ``make char`` on 2 cores (``taskset -c 0,1``) at commit a221b0f, against the budget of 20 minutes. With one copy a transient and the flop added, the same step took 655 s on 2 cores (``taskset -c 0,1 make char`` on a clean clone of commit 21a4a9d) and wrote the committed Liberty and Verilog files byte for byte.

The Verilog models take their path delays from the tt Liberty, at the middle entry of each table (input slew 0.122 ns, load index 3).

Cross-checks
~~~~~~~~~~~~

``make charcheck`` runs three checks of the Liberty that ``signoff`` does not make. A plain ngspice deck with two copies of kimira__mfa_1 (one for each side state) takes the CIN to COUT delay at the middle entry by a trigger and target measurement with 0.5 ps steps, and both edges must agree with the tt Liberty within 2% or 2 ps. The two edges differ by more than that, so a swapped edge fails. The capacitance of CIN must lie within 25% of W (L C\ :sub:`ox` + 2 C\ :sub:`ov`) summed over the drawn fingers that CIN drives, with the oxide thickness and overlap capacitance of the kit's models at tt. A second plain deck at each corner drives every input of kimira__mfa_1 in all four side states, with a charge meter on each copy, and the rise and fall capacitance of each input must agree with the Liberty within 5%. At commit 10043fd this deck found the ss Liberty's rise and fall capacitances of CIN (8.69 and 13.80 fF) and the fall capacitance of B (13.81 fF) against 11.16, 11.25 and 16.73 fF, which led to the meters above.

Comparison
~~~~~~~~~~

The mirror adders are faster than the kit's on most arcs and loads, and the kit's adders are smaller and cheaper in every other respect. Against the kit's Liberty at tt, kimira__mfa_1 takes 0.56 times fa_1's CIN to COUT fall delay and 0.70 and 0.76 times its A to SUM rise and fall delays, averaged over the 49 points. At ss the ratios are lower still. A ring of 15 extracted adders (the adder_ring bench, described with the sizing) runs at 0.83 times the period of the fa_1 ring at tt and 0.77 at ss.

The kit's adders are better in these respects:

- Area: fa_1 is 2.2 times and fa_2 2.2 times smaller.
- Input capacitance: 2.4 to 3.0 times lower on every pin, so the mirror adder loads its drivers more.
- Energy: in the same characterisation the mirror adders take 1.9 to 2.3 times the kit adders' internal energy per edge, and the adder ring takes 2.21 times fa_1's energy per adder per cycle at tt.
- Leakage: 1.9 to 2.3 times lower in the same characterisation.
- The CIN to COUT rise at light loads: at 0.5 fF and a 0.122 ns input slew kimira__mfa_1 takes 0.184 ns against fa_1's 0.152 ns, and the ratio reaches 1.39 at tt. kimira__mfa_2 reaches 1.21 against fa_2.

These tables come from ``python -m kimira.char.compare`` on the Liberty of the final adders (``make char`` at commit 6d898ad) and on the kit's adders characterised at commit 36c8176.

The kit's Liberty gives fa_1 an internal energy of 2.7 fJ per rising and falling edge at the point below, and a leakage of 9.7 nW at ss. The kit's own extracted fa_1, characterised like the mirror adders with the same models, gives 54 fJ at tt and 17 pW at ss. So the energy and leakage of the two designs are compared in the same characterisation only, in the last table of each corner. The delay ratios against the kit's adders characterised this way differ from those against the kit's Liberty by up to 0.07 at tt and 0.13 at ss.

.. include:: results_adders.inc

Retention flip-flop
-------------------

How the Liberty is made
~~~~~~~~~~~~~~~~~~~~~~~

kimira__rdfxtp_1 is characterised by the same ``make char`` on its netlist from ``signoff extract``, on the index of sky130_fd_sc_hd__dfxtp_1 at each corner: 7 CLK slews by 7 loads for CLK to Q, 3 CLK slews by 3 data slews for the constraints and 3 CLK slews for the pulse widths. One ngspice process runs every table of one corner, and Python sends it the transients in batches through a pipe, because each search round depends on the last. Each transient holds one copy of the flop. It first stores Q's starting value with one CLK pulse of fast edges, held until Q has settled on its load, since the latches have no DC state of their own. The inputs take their presets once the flop has settled after the pulse falls, and the transient's own edges follow once it has settled again. Each wait is 1.25 times the kit flop's CLK to Q delay plus slew at its smallest slew and load at that corner, so the own edges come 0.73 ns after the pulse falls at tt and 1.52 ns at ss. At ss they need 0.8 ns before Q's rise transition and D's capacitance hold, and 1.5 ns before the CLK to Q delay comes within 0.5 ps of its value at 4 ns.

The Liberty holds these groups:

.. list-table::
   :header-rows: 1

   * - Group
     - Pin, related pin
     - Tables
   * - rising_edge
     - Q, CLK
     - delay, slew and internal energy of Q rising and falling
   * - falling_edge
     - Q, SAVE
     - the same for a SAVE that falls while CLK is high, which stores D by the function
   * - setup_rising, hold_rising
     - D, CLK
     - rise and fall constraints
   * - setup_rising
     - SAVE, CLK
     - rise_constraint (a rising SAVE must block the next rising CLK edge) and fall_constraint (a falling SAVE must be released before the next rising CLK edge)
   * - hold_rising
     - SAVE, CLK
     - rise_constraint (a rising SAVE must let the last rising CLK edge store)
   * - hold_falling
     - SAVE, CLK
     - fall_constraint (a falling SAVE must come after the falling CLK edge)
   * - min_pulse_width
     - CLK, CLK
     - CLK high (rise_constraint) and low (fall_constraint)

The two fall_constraint tables of SAVE confine its release to the time when CLK is low, so SAVE must be launched from a falling CLK edge. A SAVE released after the next rising edge would move the capture to its own fall, past D's hold, and the setup_rising fall_constraint makes such a path fail timing.

Each constraint is the smallest offset at which the flop still works, found by a bisection of fixed count. A trial that must store the new value works when Q ends within 10% of its new rail, crosses half swing once, and its CLK to Q delay is at most 1% longer than in a relaxed trial, with the moving edge 1 ns plus the largest index slew away on the safe side (2.5 ns at tt and 6 ns at ss). A trial that must keep Q works when Q never crosses half swing. The first point of each table searches a bracket that holds every edge of the slowest slews, and each later point searches 0.25 ns either side of its neighbour's result, widened by a quarter of the slew step. Every search runs until its bracket is 1 ps wide or less, 10 or 11 rounds from a neighbour's bracket and 12 to 14 from the wide one, and a bracket whose ends do not differ stops the run with the cell, table, point and starting value named. The SAVE windows and pulse widths are searched from both starting values of Q at the first point of each table, and only the one that needs the larger constraint is kept for the other points. The searches run with ``reltol=1e-4 trtol=1``: at ngspice's default reltol the delays moved by 3 ps between trials, as much as the 1% push-out, and the tables came out erratic. The entries at the slow slews (CLK or data at 2.5 or 5 ns at ss, 0.5 or 1.5 ns at tt) still move with small changes to the trials: with the waits at 1.3 instead of 1.25 times, the hold of D rising at ss (CLK 2.5 ns, D 5 ns) read 3.533 ns instead of 3.143 ns, and entries at those slews moved by up to 12% at ss and 6% at tt, while delays and transitions moved by under 1.2%.

Pin capacitance is charge over swing at the smallest slew, read from a meter on each input source. D drives the master through a transmission gate, so it draws 5.0 fF while CLK is low and the master is open and 1.3 fF while CLK is high. The Liberty gives the larger, since data normally arrives while the master is open. Leakage is the current of every supply and input source, averaged over the second half of a 50 us rest after the state is set, at gmin = 1e-15 S. Floating inner nodes drift for microseconds, and a 3 us rest read 1.7 times the final figure.

The Verilog model (verilog/kimira__rdfxtp_1.v) clocks on CLK and not SAVE. Its specify block takes CLK to Q, SAVE to Q and the setup and hold of D from the tt Liberty, the delays at the middle of the 7 by 7 grid and the constraints at the middle of the 3 by 3 grid.

In CI's run of ``make char`` on 2 cores (``taskset -c 0,1``) on a clean clone of commit d713f31 the flop took 222.5 s at tt and 242.8 s at ss (1,461 and 1,669 transients), and the step 615 s. ``make char`` on 8 cores on the same tree gave 201.4 s and 230.5 s.

Second simulations
~~~~~~~~~~~~~~~~~~

``make flopcheck`` steps the moving edge in 1 ps steps in a plain deck around two entries of the tt Liberty (CLK slew 0.5 ns, data slew 0.5 ns), with 1 ps timesteps, and the edge where the flop starts to work must agree with the table within 2 ps or 5%. The setup of D rising read 176.9 ps against 175.9 ps in the Liberty, and the setup of a falling SAVE to the rising CLK edge 183.6 ps against 179.6 ps. It then re-simulates the ss CLK to Q rise transition at the smallest CLK slew and load (``python -m kimira.char.flopslew``) in a plain deck with 1 ps timesteps. The measured CLK edge comes 5 ns after the pulse that stores Q falls and 4 ns after D moves, and a second transient 5 ns later must give the same transition within 1%. The Liberty must agree within 5% or 2 ps: it gives 54.59 ps against 53.60 ps. These figures come from ``make flopcheck`` on the tree of commit d713f31. ``make clkcheck`` compares the Liberty's CLK capacitance with the clkpin bench at tt within 5%: both read 1.500 fF.

Retention
~~~~~~~~~

The retention bench (benches/retention.sp) runs two extracted flops through the sequence of doc/cells.rst. One stores a 1 and the other a 0, and D of each is changed to the other value during sleep. KAPWR and the n-well stay at the supply. VPWR of both flops is a 10 pF island fed through 100 ohm from a source that steps to 0 V and back, which stands in for the header and a bench-only pull-down with a time constant of 1 ns. With SLEEP alone the island would leak away over about a millisecond, and retention would be judged on a live rail.

kimira.benches.retention reads the run. A value survives when Q sits within 10% of its rail before sleep and again after SAVE falls, and both slave nodes (sb, which holds the stored value, and sa) are within 10% of their rails at the end of sleep. held is 1 only when VPWR fell below 0.1 V and both values survived. Q is read 2 ns after SAVE falls and before the next CLK edge, so a recapture of D on the release of SAVE would show as a lost value. The bench also reports whether the next CLK edge captures the new D.

.. list-table:: Retention bench, ``signoff sim signoff/kimira.toml retention`` at commit 0a4b3ce
   :header-rows: 1

   * - Figure
     - tt
     - ss
   * - held
     - 1
     - 1
   * - lowest VPWR
     - 1.1 uV
     - 1.2 uV
   * - time with VPWR below 0.1 V
     - 29.16 ns
     - 29.29 ns
   * - sb of the flop storing 1, at the end of sleep
     - 1.8000 V (rail 1.8 V)
     - 1.6000 V (rail 1.6 V)
   * - sb of the flop storing 0, at the end of sleep
     - 0.2 uV
     - 0.4 uV
   * - Q after SAVE falls, storing 1 and 0
     - 1.7999 V and 11 nV
     - 1.5999 V and 18 nV
   * - next CLK edge captures the new D
     - yes
     - yes

The time at which VPWR falls through 0.1 V agrees with a hand calculation. The source steps at 8.05 ns (the middle of its 0.1 ns ramp), and the rail then needs 1 ns times ln(1.8 / 0.1), or 2.89 ns, at tt, which gives 10.94 ns against the bench's 10.944 ns. At ss ln(1.6 / 0.1) gives 10.82 ns against 10.826 ns.

The planted fault slave_on_vpwr (tests/faults/slave_on_vpwr.patch) moves the sources of the slave's two pull-ups from KAPWR to VPWR in the device table, the schematic and the stick diagram. The same bench on that layout reads held = 0 at both corners, and ``signoff run`` counts the fault as caught by spec:flop_retention. Its figures show why the slave nodes are judged and not Q alone. With VPWR off, sb of the flop storing 1 drops through its pull-up only to about the pfet's threshold (0.728 V at tt and 0.682 V at ss at the end of sleep), and sa of the flop storing 0 to 0.820 and 0.775 V. That charge is enough for the latch to wake up in its old state, so Q came back right for both values. In a probe deck, made outside the project from the bench's run deck with every event from 40 ns on moved 200 us later and not committed, sb had fallen only to 0.467 V (tt) and 0.387 V (ss), and Q still came back right. A bench that compared Q alone would pass a slave on VPWR at any sleep that ngspice can run, while the silicon would keep such a value only by chance.

Comparison
~~~~~~~~~~

kimira__rdfxtp_1 is compared with sky130_fd_sc_hd__dfxtp_1 characterised the same way, on dfxtp_1's netlist from ``signoff extract``, and with the kit's Liberty. The tables below are written by ``python -m kimira.char.flopcompare`` from lib/ and from ``python -m kimira.char.run --cells sky130_fd_sc_hd__dfxtp_1 --out build/kitflop``, both on the tree of commit d713f31. Delays are at slew index 3 and load index 3, energies at the smallest slew and load, and constraint entries are given as (CLK slew index, data slew index).

The flop takes 0.74 times dfxtp_1's CLK load and matches its CLK to Q rise, and it keeps its state while VPWR is off. Everything else costs: it is 1.44 times the area, its CLK to Q fall is 1.39 times slower, its capture takes 1.43 times the energy, D loads its driver 2.7 times as much while the master is open, and its hold times are 0.18 to 1.19 ns across the tt tables, where dfxtp_1 characterised the same way gives -0.26 to 0.21 ns (review row R1). Its setup times are shorter at the fast CLK slews, because the master closes late. The clkpin bench (``signoff sim signoff/kimira.toml clkpin``, commit 4b94109) read 1.500 fF against dfxtp_1's 2.037 fF at tt and 1.454 against 1.993 fF at ss, so only the same-bench ratio compares like with like: the kit's Liberty gives dfxtp_1 1.794 and 1.657 fF.

.. include:: results_flop.inc

Header switches
---------------

Each switch is judged by the switch bench of ``signoff run``. The bench holds VVDD at 0 V through a bench-only switch, lets one header wake the island with a 100 ps SLEEP edge, and then runs the ring of 15 extracted kimira__mfa_1 closed by the extracted sky130_fd_sc_hd__nand2_1 for one settling cycle and one measured cycle. KAPWR is an ideal source at the corner's VDD, and the other header stays off. Droop is the mean drop of VVDD below VDD over the measured cycle, and wake-up runs from SLEEP falling through 50% to VVDD's last rise through 90% before that cycle. The on-resistance comes from a fully-on copy of each switch with VPWR 50 mV below KAPWR, and the leakage from KAPWR's current while SLEEP is high and VVDD is held at 0 V.

.. list-table:: Switch bench, ``signoff run signoff/kimira.toml`` on the tree of commit 8142b3c
   :header-rows: 1

   * - Figure
     - kimira__hdr_1, tt
     - kimira__hdr_1, ss
     - kimira__hdr_2, tt
     - kimira__hdr_2, ss
     - Limit
   * - droop (%)
     - 4.204
     - 3.629
     - 2.200
     - 1.901
     - 5 and 2.5
   * - wake-up (ns)
     - 1.623
     - 2.316
     - 0.855
     - 1.274
     - 5
   * - on-resistance (ohm)
     - 477.2
     - 651.0
     - 238.6
     - 325.5
     -
   * - leakage with SLEEP high (nA)
     - 0.030
     - 0.025
     - 0.059
     - 0.047
     -
   * - SLEEP's charge at wake-up (fC)
     - 20.5
     - 18.0
     - 41.3
     - 36.3
     -
   * - in-rush peak (mA)
     - 1.30
     - 0.86
     - 2.55
     - 1.70
     -
   * - ring current (uA)
     - 156.0
     - 88.6
     - 167.0
     - 94.7
     -
   * - ring period (ns)
     - 7.839
     - 12.515
     - 7.530
     - 12.003
     -

On an ideal supply the adder_ring bench gives the same ring 7.228 ns at tt and 11.49 ns at ss, so the ring runs 8.5% slower behind kimira__hdr_1 at tt and 4.2% slower behind kimira__hdr_2. tt is the worse corner for droop at every width, because the ring draws 1.8 times its ss current while the switch's resistance is 0.73 times its ss value. The SLEEP charge at wake-up is larger than SLEEP's Liberty capacitance times VDD (19.1 fC for kimira__hdr_1 at tt), because the drains rise from 0 V with the island during the edge.

The leakage is far below the 8.3 nA through 7 um that the plan's review quoted. With VVDD held at 0 V the bench reads 30 pA through 9 um at tt, of which ngspice's default gmin adds about 1.8 pA a finger. The kit's ss model at 100 C leaks less than tt at 25 C, so neither corner gives a worst-case leakage.

Width study
~~~~~~~~~~~

``python -m kimira.study.switchsize`` draws each finger count with kimira/cells/hdr.py, extracts it with ``signoff extract`` in a folder of its own and runs the switch bench on it at tt and ss, two counts to a run. It takes the fewest fingers whose droop at the worse corner is within 90% of the specification's row (4.5% and 2.25%), which leaves room for the rail and the wiring of the ring structures. The run that set the committed widths (doc/switch_sweep.csv, 193 s with ``--jobs 4``) gave:

.. list-table::
   :header-rows: 1

   * - Switch
     - Fingers
     - Droop at tt (%)
     - Droop at ss (%)
     - Wake-up at tt (ns)
     - Chosen
   * - kimira__hdr_1
     - 8
     - 4.675
     - 4.021
     - 1.815
     -
   * - kimira__hdr_1
     - 9
     - 4.204
     - 3.616
     - 1.623
     - yes
   * - kimira__hdr_1
     - 10
     - 3.819
     - 3.284
     - 1.460
     -
   * - kimira__hdr_2
     - 17
     - 2.324
     - 1.999
     - 0.898
     -
   * - kimira__hdr_2
     - 18
     - 2.200
     - 1.893
     - 0.855
     - yes
   * - kimira__hdr_2
     - 19
     - 2.090
     - 1.798
     - 0.816
     -
   * - kimira__hdr_2
     - 20
     - 1.990
     - 1.712
     - 0.781
     -

kimira__hdr_2 is 2.0 times kimira__hdr_1 and not the 2.2 times that the plan expected. Twice the width gives 0.52 times the droop, as the plan found, but 18 fingers land 2% inside the study's 2.25%.

Second looks
~~~~~~~~~~~~

``make switchcheck`` reads the tt run of ``signoff run`` and compares three figures with hand calculations.

.. list-table::
   :header-rows: 1

   * - Figure
     - Hand calculation
     - kimira__hdr_1
     - kimira__hdr_2
     - Band
   * - droop
     - on-resistance times the ring's mean current, over VDD
     - 4.204% against 4.135%
     - 2.200% against 2.213%
     - 0.8 to 1.25
   * - wake-up
     - RC ln 10, from the on-resistance and 1,548 fF of island summed from the extracted netlists
     - 1.623 ns against 1.701 ns
     - 0.855 ns against 0.850 ns
     - 0.67 to 1.5
   * - SLEEP's Liberty capacitance
     - between C\ :sub:`ox` W L (1 - V\ :sub:`t` / VDD) and C\ :sub:`ox` W L, each with two overlaps and SLEEP's wiring
     - 10.59 fF, bounds 8.39 to 13.65 fF
     - 21.15 fF, bounds 16.74 to 27.27 fF
     - the bounds

The island's hand capacitance counts every wiring capacitor, gate and zero-bias junction on a ring node that moves, as if each moved a whole VDD, so it is about 2.3 times the charge that the switch delivers. The switch, which starts saturated, charges the island about 2.3 times slower than its on-resistance would, and the two errors cancel. The wiring on VPWR alone (87 fF) would put the wake-up 17 times early. Every band catches a factor of 2.

Always-on buffer
----------------

kimira__aobuf_1 is characterised by ``make char`` like the adders, on its netlist from ``signoff extract``, on the index of sky130_fd_sc_hd__lpflow_clkbufkapwr_1 (the kit's buffer on KAPWR, whose slews are buf_1's and whose loads differ from buf_1's by at most 0.6%). KAPWR and the n-well sit on the measured supply of the deck, so internal energy and leakage come from KAPWR. VPWR has a source of its own, and the run fails if VPWR carries more than 1e-14 W in any leakage state. The buffer's settle time is 1.5 times the run's, because its loaded output at the fastest slew and largest load ended 13% short of VDD with the default. The Liberty writes it as the kit writes lpflow_clkbufkapwr_1, with ``always_on``, KAPWR as backup_power, and A and X related to KAPWR.

.. list-table:: Middle table entry (slew index 3, load index 3, from zero), ``make char`` at commit 81f40be
   :header-rows: 1

   * - Corner (slew, load)
     - Cell
     - Rise delay
     - Fall delay
     - A capacitance
   * - tt (0.1225 ns, 8.091 fF)
     - kimira__aobuf_1
     - 163.4 ps
     - 159.1 ps
     - 2.172 fF
   * -
     - lpflow_clkbufkapwr_1
     - 144.5 ps
     - 147.1 ps
     - 2.097 fF
   * -
     - buf_1 (8.063 fF)
     - 144.0 ps
     - 146.5 ps
     - 2.103 fF
   * - ss (0.2236 ns, 11.735 fF)
     - kimira__aobuf_1
     - 314.5 ps
     - 291.0 ps
     - 2.126 fF
   * -
     - lpflow_clkbufkapwr_1
     - 332.1 ps
     - 310.5 ps
     - 2.055 fF
   * -
     - buf_1 (11.719 fF)
     - 331.1 ps
     - 309.4 ps
     - 2.061 fF

The buffer is 13% slower rising and 8% slower falling than the kit's cells at tt, and 5 to 6% faster at ss. The kit's tables are not from an extracted netlist: the same characteriser on the kit's schematic netlist of buf_1 gives 135.8 and 131.0 ps at tt, so the gap at tt is mostly the extracted wiring.

The aobuf bench holds VPWR at 0 V, KAPWR and the n-well at the corner's supply, and drives A with a 0.1225 ns (20% to 80%) edge up at 1 ns and down at 4 ns into 8.09 fF. X is read 2.9 ns after each edge and just before the first, and alive is 1 only when each reading lies within 10% of its rail. The post then compares both 50% delays with the corner's committed Liberty, interpolated at the bench's slew and load, as a second simulation. A ratio beyond 10% only sets liberty_agrees to 0, because a failed post would void the alive row for a timing reason.

.. list-table:: aobuf bench, ``signoff run signoff/kimira.toml`` on the tree of commit 81f40be
   :header-rows: 1

   * - Figure
     - tt
     - ss
   * - alive
     - 1
     - 1
   * - X after A rises
     - 1.800 V
     - 1.600 V
   * - X after A falls
     - 6 nV
     - 12 nV
   * - rise delay, bench and Liberty
     - 163.3 and 163.4 ps
     - 234.0 and 231.5 ps
   * - fall delay, bench and Liberty
     - 159.1 and 159.1 ps
     - 217.6 and 216.8 ps

With both inverters moved to VPWR (the fault aobuf_on_vpwr) X stays between -17 and 0.5 mV after A rises, and alive reads 0 at both corners.

In the routed block, save_buffer drives the nine flops' SAVE pins and 52 fF in all, in 0.296 ns at tt and 0.460 ns at ss (``make blocktiming``).

Ring oscillators
----------------

Each structure is judged by its own bench (benches/ring_mfa.sp, and benches/ring_fa.sp, which ``python -m kimira.benches.ringdeck`` writes from it with only the structure's name changed) on the netlist that ``signoff extract`` writes for the whole structure with wire resistance. KAPWR is an ideal source at the corner's VDD behind an ammeter, VOUT a second source, PA is high and PB low, OUT carries 0.25 pF and OUT16 2 pF. Each corner runs three transients in one ngspice process: both switches, kimira__hdr_1 alone and kimira__hdr_2 alone. In each, VVDD is held at 0 V through a bench-only 1 kohm until 2.4 ns and SLEEP falls at 2.5 ns. ISO releases the clamp once VVDD first reaches 90% of VDD. EN stays low through the wake-up, so the chain comes to rest at all ones, and rises once every carry c0 to c15 is above 90% of VDD, which starts the ring with one edge. The window is OUT's first full cycle after EN rises, from its first fall through half supply to its second, and the transient stops there.

- freq_mhz is one over the window with both switches on, and power_per_stage_uw is KAPWR's mean current over the window times VDD over 15 stages, so the output row, on VOUT, draws nothing from it. energy_per_stage_fj is that power times the period.
- wake_hdr1_ns and wake_hdr2_ns run from SLEEP falling through 50% to VVDD's last rise through 90% before the window, with one switch on.
- droop_hdr1_pct and droop_hdr2_pct are VVDD's mean drop below VDD over the window, with one switch on.
- osc_start_ns runs from SLEEP falling to the end of the window behind kimira__hdr_1 alone.

The post (kimira.benches.ring) fails a run unless KAPWR is at the corner's VDD, VVDD is below 0.1 V as SLEEP falls, EN rises between SLEEP falling and OUT's first fall, and both the last carry and OUT swing to within 10% of their rails over the window. A ring that never oscillates has no first fall after EN and fails, so it never reads as 0 MHz (tests/cases/ring_bench_stalled.txt is such a run, with PB held high).

.. list-table:: Ring benches, ``signoff run signoff/kimira.toml`` in ``.ci/run`` on a clean clone of commit d724340 (``signoff sim signoff/kimira.toml ring_mfa`` and ``ring_fa`` before that commit, on the same layouts and decks, gave the same figures)
   :header-rows: 1

   * - Figure
     - kimira__ring_mfa, tt
     - kimira__ring_mfa, ss
     - kimira__ring_fa, tt
     - kimira__ring_fa, ss
     - Limit
   * - freq_mhz
     - 95.68
     - 63.49
     - 87.75
     - 53.21
     - reported; goal: mirror not slower
   * - power_per_stage_uw
     - 16.34
     - 8.691
     - 7.301
     - 3.516
     - reported
   * - energy_per_stage_fj
     - 170.7
     - 136.9
     - 83.20
     - 66.07
     - reported
   * - wake_hdr1_ns
     - 3.347
     - 3.733
     - 0.735
     - 0.722
     - at most 5
   * - wake_hdr2_ns
     - 1.031
     - 1.425
     - 0.470
     - 0.622
     - at most 5
   * - droop_hdr1_pct
     - 4.143
     - 3.602
     - 1.886
     - 1.486
     - at most 5
   * - droop_hdr2_pct
     - 2.153
     - 1.872
     - 0.964
     - 0.757
     - at most 2.5
   * - osc_start_ns
     - 23.74
     - 35.83
     - 24.59
     - 40.13
     - reported

The mirror ring runs 1.090 times as fast as its twin at tt and 1.193 times at ss, at 2.052 and 2.072 times its energy per stage. The adder_ring bench, on an ideal supply with the cells extracted without resistance and joined without wiring, gives 1.205 and 1.300 (periods 7.228 and 8.709 ns at tt, 11.49 and 14.94 ns at ss). Three runs at tt with both switches on part the difference:

.. list-table:: Period at tt, both switches on
   :header-rows: 1

   * - Netlist
     - kimira__ring_mfa
     - kimira__ring_fa
     - Mirror over twin, in frequency
   * - adder_ring: cells extracted with C only, no structure, ideal supply
     - 7.228 ns
     - 8.709 ns
     - 1.205
   * - the structure extracted with C only (parasitics = "c" in a private config)
     - 8.660 ns
     - 10.376 ns
     - 1.198
   * - the structure extracted with resistance, as signed off
     - 10.452 ns
     - 11.397 ns
     - 1.090

The structure's wiring, switches and rails slow both rings alike (1.198 and 1.191 times). Wire resistance then slows the mirror ring by 1.207 times and the twin by 1.098 times, and the charge per cycle does not move (1.432 pC with C only, 1.422 pC with resistance, in the mirror ring). The resistance is inside the cells. In the extracted mirror ring, the carry net between two adders reaches 13 gate and diffusion terminals, which lie up to 1,543 ohm apart, and the inner carry node Cout' reaches 13 terminals up to 1,570 ohm apart. In the twin, fa_1's carry net reaches 7 terminals up to 1,296 ohm apart. kimira__mfa_1's Liberty comes from a C-only extraction, like the adder ring, so it does not see this. It stands as finding R3 of the design review.

Wake-up with kimira__hdr_1 alone takes 3.35 ns in the mirror ring at tt, against 1.62 ns on the switch bench, because EN is low. While the chain comes to rest at all ones, it draws about 0.3 mA through the switch, which holds VVDD near 1.59 V until the last zero leaves the chain about 6.7 ns after SLEEP falls (one run at tt, with VVDD, EN and the carries written out). With EN high from the start, as on the switch bench, the ring runs from the first moment instead. Both stay within the 5 ns row.

The three benches' cost on 2 cores, with ``taskset -c 0,1`` running ``signoff sim`` of switch, ring_mfa and ring_fa side by side, was 528 s, inside the 12-minute line. On the 8-core machine, run side by side with other work, ring_mfa took 285 s for both corners and ring_fa 191 s. The first transient of ring_mfa's rc netlist at ss, timed before the benches were written, took 3 min 54 s on 2 cores with 20 ps steps and a window of one cycle after a settling cycle. Steps of at most 50 ps, a window of one cycle, and a ``save`` of only the vectors that the measures read brought it within the line.

.. image:: images/ring_wakeup.png
   :width: 100%

``python -m kimira.benches.ringplot --spec-dir "build/signoff/kimira.sim.ring_{ring}/spec"`` ran both rings' tt decks from those runs up to the transient with kimira__hdr_1 alone and wrote the plot.

Output loads
~~~~~~~~~~~~

``python -m kimira.benches.ringload mfa --netlist build/extracted/kimira__ring_mfa.spice`` runs the mirror ring's deck at tt as written and without its two output loads. Power per stage was 16.336 uW with them and 16.369 uW without, 0.21% apart, within the 0.5% that the check allows, so the output row's load does not reach the switches (finding N3).

Second looks
~~~~~~~~~~~~

``make ringcheck`` reads the tt runs of ``signoff run`` and compares three figures of each ring with a hand calculation and a second simulation.

.. list-table:: ``make ringcheck`` in the same run of ``.ci/run``
   :header-rows: 1

   * - Figure
     - Hand calculation or second simulation
     - kimira__ring_mfa
     - kimira__ring_fa
     - Band
   * - frequency
     - 1 / (2 (15 t\ :sub:`stage` + t\ :sub:`NAND`)), from the Liberty's CIN to COUT and the NAND's A to Y delays, each edge at its own transition's fixed point, at a load of one CIN and the structure's own wiring on the carries (4.97 and 3.40 fF a carry, 4.40 and 2.26 fF on the NAND's output, from the structure's extraction less the cells' own)
     - 95.68 MHz against 121.6 MHz, 0.787
     - 87.75 MHz against 105.3 MHz, 0.833
     - 0.7 to 1.15
   * - power per stage
     - C V\ :sup:`2` f over 15 stages, with C every wiring capacitor, channel, overlap and zero-bias junction on a net of the ring's stages in the structure's extraction (982.3 and 405.8 fF a cycle)
     - 16.34 uW against 20.30 uW, 0.805
     - 7.301 uW against 7.692 uW, 0.949
     - 0.6 to 1.3
   * - period
     - the adder_ring bench's period on an ideal supply
     - 10.45 ns against 7.228 ns, 1.446
     - 11.40 ns against 8.709 ns, 1.309
     - 0.98 to 1.7

The Liberty is made from C-only extractions, so the bench reads slower than the Liberty by the wire resistance inside the cells, which the runs above put at 21% for the mirror ring and 10% for the twin. The zero-bias junctions read the switched capacitance about 20% high at 1.8 V, more so in the mirror ring, whose junctions are 24% of its switched capacitance against 20% in the twin. The period band is wide on the slow side because the adder ring has neither the structure's wiring nor its resistance. Each band catches a factor of 2 either way.
