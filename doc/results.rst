Results
=======

This document compares the mirror adders with the kit's own adders, and the retention flip-flop with sky130_fd_sc_hd__dfxtp_1. The adders' figures of kimira__mfa_1 and kimira__mfa_2 come from their Liberty files, which kimira.char writes from ngspice runs on the netlists that ``signoff extract`` writes from the drawn layouts. The figures of sky130_fd_sc_hd__fa_1 and fa_2 come from the kit's Liberty files at the same corners (sky130_fd_sc_hd__tt_025C_1v80 and sky130_fd_sc_hd__ss_100C_1v60).

Adders
------

How the Liberty is made
~~~~~~~~~~~~~~~~~~~~~~~

Each cell is characterised at the two corners of the specification on the kit's own 7 by 7 index of input slew and output load for the same adder (fa_1 for kimira__mfa_1, fa_2 for kimira__mfa_2), so every entry can be read against the kit's at the same point. Delays are taken at 50% and slews from 20% to 80%, with a straight input ramp whose 20% to 80% time is the index slew.

One ngspice process runs every arc of one cell at one corner. Its circuit holds 28 copies of the cell: one for each of the four states of the two side inputs and each of the 7 load indices, with both outputs loaded at that index. Each transient drives one input of every copy with the same ramp, and 42 transients cover the three inputs, the seven slews and both edges. A table entry is the slowest of the side states that its arc allows, and a slew entry is the slew of that same side state. SUM has one arc of each sense for every input, each with its ``when``. The other input's side states give the other sense, so they get the other arc. A loaded COUT moved the SUM delay by under 1% (3.7 ps of 559 ps at a load of 0.157 pF), so one set of copies serves both outputs.

Pin capacitance is the charge that the input source delivers over a whole edge at the smallest slew and load, divided by the swing, averaged over the side states. The charge is read from a meter on each input source of those copies, a current-controlled current source into a 1 F capacitor, whose charge the step control holds to its tolerance. Integrating the source current with ``meas integ`` instead gave rise and fall capacitances up to 25% apart at ss (8.69 and 13.80 fF on CIN of kimira__mfa_1 at commit 10043fd), because the timepoints around the edge were too sparse. The meters also tighten the steps around each edge for the supply energy, which moved by up to 11% at ss (5 fJ on a falling edge of 70 fJ) and by under 0.5% at tt. Internal energy is the supply energy of a copy over the edge, less its leakage over the same time and less the CV\ :sup:`2` of each load that a rising output charged. It is written into every arc that the copy's edge takes. Leakage is the supply current of each input state in one operating point at gmin = 1e-15 S, because ngspice's default gmin of 1e-12 S adds several times the cell's own leakage.

The transients use ``reltol=1e-4 trtol=0.2`` and a largest step of 300 ps, because the measure commands interpolate linearly between timepoints. With ngspice's defaults the 20% and 80% crossings of the fastest edges moved by up to 26 ps, and with ``trtol=1`` by up to 5 ps, against runs with steps of 2 ps or less. With ``trtol=0.2`` the largest errors seen were 0.06 ps in delay and 0.5 ps in slew at the 10 ps input slew at tt, and 0.6 ps (1.4%) in slew at 0.224 ns and 0.5 fF at ss. Each output gets the input ramp plus the kit adder's slowest delay plus slew at that input slew to settle. A missing, garbled or out-of-order measurement, or an output that is not within 10% of its rail at the end of its window, stops the run with the cell, arc, side state and point named.

An edge that switches both outputs puts the same supply energy into the COUT arc and the SUM arc, as ``signoff`` defines a pin's energy, so a power analysis that adds the output pins counts such an edge up to twice. The power per stage of the structures is taken from their benches, not from these tables.

You can run it again with ``make char``, which runs:

.. code-block:: sh

   .venv/bin/python -m kimira.char.run --cells kimira__mfa_1 kimira__mfa_2 --jobs $(nproc)
   .venv/bin/python -m kimira.char.verilog --lib build/lib/kimira__tt_025C_1v80.lib

Each run prints its time for every cell and corner. The run that made the Liberty of commit c691e5b took 614 s on 4 of this machine's 8 cores: 437 s for kimira__mfa_1 at tt, 491 s at ss, 574 s for kimira__mfa_2 at tt and 598 s at ss. Its slowest table (the rising edge of B of kimira__mfa_2 at ss, which serves both outputs) took 98 s of transient time, and the slowest of kimira__mfa_1 at tt (the rising edge of CIN) took 72 s. The charge meters did not slow it: the run before them, at commit b73ea8d, took 654 s. CI's ``make char`` on a clean clone of commit 0c1532d, pinned to 2 cores with ``taskset -c 0,1``, took 1,155 s against its budget of 20 minutes, and 1,116 s at commit b73ea8d. The same step with the same characteriser took 1,514 s at commit a221b0f on a slower machine (Intel Xeon at 2.0 GHz), where each process ran about 1.4 times longer, so it crosses its budget and stands in signoff/pending.

The Verilog models take their path delays from the tt Liberty, at the middle entry of each table (input slew 0.122 ns, load index 3).

Cross-checks
~~~~~~~~~~~~

``make charcheck`` runs three checks of the Liberty that ``signoff`` does not make. A plain ngspice deck with two copies of kimira__mfa_1 (one for each side state) takes the CIN to COUT delay at the middle entry by a trigger and target measurement with 0.5 ps steps, and both edges must agree with the tt Liberty within 2% or 2 ps. The two edges differ by more than that, so a swapped edge fails. The capacitance of CIN must lie within 25% of W (L C\ :sub:`ox` + 2 C\ :sub:`ov`) summed over the drawn fingers that CIN drives, with the oxide thickness and overlap capacitance of the kit's models at tt. A second plain deck at each corner drives every input of kimira__mfa_1 in all four side states, with a charge meter on each copy, and the rise and fall capacitance of each input must agree with the Liberty within 5%. At commit 10043fd this deck found the ss Liberty's rise and fall capacitances of CIN (8.69 and 13.80 fF) and the fall capacitance of B (13.81 fF) against 11.16, 11.25 and 16.73 fF, which led to the meters above.

Comparison
~~~~~~~~~~

The mirror adders are faster than the kit's on most arcs and loads, and the kit's adders are smaller and cheaper in every other respect. Against the kit's Liberty at tt, kimira__mfa_1 takes 0.61 times fa_1's CIN to COUT fall delay and 0.74 and 0.81 times its A to SUM rise and fall delays, averaged over the 49 points. At ss the ratios are lower still. A ring of 15 extracted adders (the adder_ring bench, doc/sizing.rst) runs at 0.81 times the period of the fa_1 ring at tt and 0.78 at ss.

The kit's adders are better in these respects:

- Area: fa_1 is 2.5 times and fa_2 2.6 times smaller.
- Input capacitance: 2.2 to 2.9 times lower on every pin, so the mirror adder loads its drivers more.
- Energy: in the same characterisation the mirror adders take 2.0 to 2.4 times the kit adders' internal energy per edge, and the adder ring takes 2.29 times fa_1's energy per adder per cycle at tt.
- Leakage: 2.1 to 2.5 times lower in the same characterisation.
- The CIN to COUT rise at light loads: at 0.5 fF and a 0.122 ns input slew kimira__mfa_1 takes 0.180 ns against fa_1's 0.152 ns, and the ratio reaches 1.34 at tt. kimira__mfa_2 reaches 1.15 against fa_2.

The kit's Liberty gives fa_1 an internal energy of 2.7 fJ per rising and falling edge at the point below, and a leakage of 9.7 nW at ss. The kit's own extracted fa_1, characterised like the mirror adders with the same models, gives 54 fJ at tt and 17 pW at ss. So the energy and leakage of the two designs are compared in the same characterisation only, in the last table of each corner. The delay ratios against the kit's adders characterised this way differ from those against the kit's Liberty by up to 0.07 at tt and 0.13 at ss.

.. include:: results_adders.inc

Retention flip-flop
-------------------

kimira__rdfxtp_1 is drawn and extracted, and its Liberty is not written yet, so it is compared with sky130_fd_sc_hd__dfxtp_1 in area and CLK load only. The CLK figures come from the clkpin bench on both flops' netlists from ``signoff extract`` (doc/cells.rst gives the method), run with ``signoff sim signoff/kimira.toml clkpin --corner tt`` and ``--corner ss`` at commit 4b94109.

.. list-table::
   :header-rows: 1

   * - Figure
     - kimira__rdfxtp_1
     - dfxtp_1
     - Ratio
   * - Width
     - 23 sites
     - 19 sites
     - 1.21
   * - CLK capacitance, tt, same bench
     - 1.500 fF
     - 2.037 fF
     - 0.736
   * - CLK capacitance, ss, same bench
     - 1.454 fF
     - 1.993 fF
     - 0.729

The kit's Liberty gives dfxtp_1's CLK 1.794 fF at tt and 1.657 fF at ss. On the same bench its extracted netlist reads 14% and 20% more, so only the same-bench ratio compares like with like. The flop holds 28 devices against dfxtp_1's 24, and six of its devices stand alone in their columns (doc/cells.rst).
