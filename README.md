# Kimira

Kimira is a set of standard cells and test structures for a SKY130 shuttle die. It measures a 28-transistor mirror full adder (kimira__mfa_1) against the kit's sky130_fd_sc_hd__fa_1, and places both in ring oscillators behind header switches on a power-gated island. Every cell sits in the 2.72 um rows of sky130_fd_sc_hd, so it abuts the kit's cells and can be placed and routed like them.

Every layout is drawn by the Python package `kimira` with klayout.db over a committed design-rule table, with no PCells. The adder is placed from a stick diagram and wired by a small router inside the generator.

## Set-up

You need the sky130A PDK under `$PDK_ROOT`, Python 3.11, KLayout, Magic, Netgen, ngspice, OpenROAD with OpenSTA and Yosys, OpenROAD-flow-scripts under `$FLOW_HOME`, and the sign-off command `signoff`, which this project needs and does not ship. `signoff` judges what the build makes: DRC, abutment, LVS, extraction, LEF, logic, Liberty, the routed block and the specification's benches. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in signoff/pending.

Set-up is two commands:

    make          # draw the cells, write their LEF, extract and characterise them, route the block, and run signoff
    make test     # the unit tests, then everything that make does

The first run makes a virtual environment in .venv and installs the package, its Liberty reader (liberty-parser) and its test tools from PyPI. Each step prints its time. `.ci/run` runs `make test` and prints signoff/pending at the end.

## Cells

| cell | function | width | state |
|---|---|---|---|
| kimira__mfa_1 | mirror full adder, x1 | 35 sites | drawn, LVS and DRC clean, Liberty at tt and ss, routed in capreg_mfa |
| kimira__mfa_2 | mirror full adder, x2 | 39 sites | drawn, LVS and DRC clean, Liberty at tt and ss, routed in capreg_mfa |
| kimira__rdfxtp_1 | D flip-flop with a retention slave on KAPWR | 23 sites | drawn, LVS and DRC clean, Liberty at tt and ss with its SAVE windows, retention proved at tt and ss, routed in capreg_mfa |
| kimira__hdr_1 | header switch, 9 fingers of 1 um | 11 sites | drawn, LVS and DRC clean, switch bench at tt and ss, Liberty with SLEEP's capacitance, routed in capreg_mfa |
| kimira__hdr_2 | header switch, 18 fingers of 1 um | 20 sites | as kimira__hdr_1 |
| kimira__aobuf_1 | always-on buffer on KAPWR, X = A | 5 sites | drawn, LVS and DRC clean, Liberty at tt and ss related to KAPWR, alive with VPWR at 0 V at tt and ss, drives SAVE in capreg_mfa |

| structure | contents | size | state |
|---|---|---|---|
| kimira__ring_mfa | 15 kimira__mfa_1 closed by nand2_1 into a ring on an island behind both switches, with an output row on VOUT | 269.10 x 5.44 um | drawn, LVS and DRC clean, ring bench at tt and ss on its rc extraction |
| kimira__ring_fa | the same with sky130_fd_sc_hd__fa_1 | 133.86 x 5.44 um | as kimira__ring_mfa |

The capture registers are listed in signoff/pending until they are built. The Results document compares the adders, the flop and the rings with the kit's, and the Structures document gives the structures' ports and layout.

## Repository

| path | contents |
|---|---|
| kimira/tech/ | the design-rule and layer tables and their loader |
| kimira/layout/ | canvas, stick-diagram reader, the in-cell router and the cell generator that both families share |
| kimira/cells/ | one entry per cell family, with its pins, inner nodes and supplies |
| kimira/sizing.py | the sizing rule per stage and the site count of each sizing table |
| kimira/study/ | the p/n study (pnratio.py), the stack width study (widths.py), the study netlists (estimate.py), the sweep of carry strength and fan-out (ringsweep.py), the stage bench against the sweep (stagecheck.py), the path-current check (pathcheck.py) and the wiring of con and son (wiring.py) |
| kimira/benches/ | the figures of the adder_ring bench (adderring.py), of the clkpin bench and its comparison with a hand sum (clkpin.py, clkcheck.py), of the retention bench (retention.py), of the switch and aobuf benches, and of the ring benches with their checks (ring.py, ringcheck.py, ringload.py, ringplot.py, ringdeck.py) |
| kimira/pinaccess.py | the detailed router's pin access on every cell, orientation and track offset |
| kimira/structures/ | the ring structures' placement, routing and schematics (ring.py) |
| kimira/char/ | the characterisers of the adders and the flop, the Liberty and Verilog writers, the cross-checks and the comparisons with the kit's adders and dfxtp_1 |
| cells/ | stick diagrams, the adders' sizing table, the flop's device table, and the schematics |
| lef/, lib/, verilog/ | LEF abstracts, Liberty at tt and ss, and Verilog models with path delays, all rebuilt in CI and compared |
| benches/ | ngspice decks of the studies and the sign-off benches |
| block/ | the routed block: its netlist, SDC, flow configuration and timing script |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | unit tests, tests/cases/ (inputs written here), tests/faults/ (planted faults) |
| doc/ | sizing.rst, cells.rst, structures.rst, results.rst, block.rst, design_review.rst |

Built files go to build/, which is never committed.

## Characterisation

`make char` characterises both adders and the flop at the two corners of the specification on the netlists that `signoff extract` writes, and writes build/lib/kimira__tt_025C_1v80.lib and build/lib/kimira__ss_100C_1v60.lib. It then writes the Verilog models, whose path delays come from the tt Liberty, to build/verilog. Each cell and corner is one ngspice process with one thread, each transient holds one copy of the cell, and a pool of `nproc` workers runs the processes (set JOBS to change it). `make models` copies the rebuilt files over lib/ and verilog/. CI rebuilds them, and `signoff run` compares them with the committed ones and simulates their arcs again. `make charcheck` checks one delay against a plain deck, one pin capacitance against the gate areas, and the rise and fall capacitance of every input at both corners against a charge deck. `make flopcheck` steps D's and SAVE's edges in 1 ps steps in a plain deck around two of the flop's setup entries, and re-simulates the ss CLK-to-Q rise transition at the smallest CLK slew and load on a settled flop (`python -m kimira.char.flopslew`). doc/results.rst explains the method and compares the adders and the flop with the kit's.

## Routed block

`make block` places and routes capreg_mfa, an 8-bit ripple-carry adder of the Kimira adders from sky130_fd_sc_hd__dfxtp_1 operand registers into nine kimira__rdfxtp_1 result registers, with a met2 KAPWR strip along every row, with OpenROAD-flow-scripts on the sky130hd platform. It takes the cells' LEF, tt Liberty and GDS from build/, starts from an empty build/block, and keeps the flow's log in build/block/flow.log. It then times the routed block with OpenSTA at tt and ss (`make blocktiming`) and prints the worst slacks. `signoff run` checks the routed GDS with DRC and LVS. doc/block.rst gives the floorplan, the timing and the carry path. Before the block, `make pinaccess` checks that the detailed router can reach every signal pin of every cell.

## Retention flip-flop

kimira__rdfxtp_1 keeps its slave latch, its clock logic and the CLK inverter on KAPWR, a met2 strip across the cell, and its master latch and Q inverter on VPWR. The clkpin bench of `signoff run` measures the charge that CLK draws on the extracted flop and on the extracted sky130_fd_sc_hd__dfxtp_1 at tt and ss. `make clkcheck` runs that bench at tt through `signoff sim` and compares it with a hand sum of the CLK gates and wiring in the extracted netlist, and with the CLK capacitance of the tt Liberty. The Liberty clocks the flop on `CLK&!SAVE` and gives SAVE two windows: a rising SAVE must come before the rising CLK edge that it blocks, and a falling SAVE must come after the falling CLK edge and before the next rising one, so SAVE must be launched from a falling CLK edge. The retention bench of `signoff run` stores both values in two extracted flops, pulls VPWR below 0.1 V while KAPWR stays on, changes D and reads Q after SAVE falls. held is 1 only when both values come back and both slave nodes sat at their rails at the end of sleep. The planted fault slave_on_vpwr must fail it. doc/cells.rst gives the circuit, the layout and the retention sequence, and doc/results.rst the characterisation and the comparison with dfxtp_1.

## Studies

kimira__hdr_1 and kimira__hdr_2 are header switches: pfet_01v8_hvt fingers from KAPWR, a met2 strip across the cell, to the VPWR rail, with their gates on SLEEP. Each switch ties the n-well to KAPWR and the substrate to VGND inside the cell. The switch bench of `signoff run` pulls the island to 0 V, lets one switch wake it, and runs a ring of 15 extracted kimira__mfa_1 behind it for one measured cycle. It gives the droop and wake-up rows of each switch at tt and ss and reports the on-resistance, the leakage with SLEEP high, SLEEP's charge, the in-rush peak and the ring's period. `make switchcheck` reads that run at tt and compares the droop with the on-resistance times the ring's current, the wake-up with the RC of the on-resistance and the island's capacitance summed by hand from the extracted netlists, and SLEEP's Liberty capacitance with hand bounds from the gate area. The finger counts come from `python -m kimira.study.switchsize` (part of `make studies`), which draws, extracts and simulates each count and takes the fewest fingers within 90% of each droop row at the worse corner.

kimira__ring_mfa and kimira__ring_fa are drawn by kimira/structures/ring.py from one instance list, which also writes their schematics. Each ring bench of `signoff run` (benches/ring_mfa.sp; benches/ring_fa.sp is written from it by `python -m kimira.benches.ringdeck`) runs the structure's rc extraction three times a corner, with both switches, with kimira__hdr_1 alone and with kimira__hdr_2 alone. Each run wakes the island from VVDD = 0, raises EN once the chain rests at all ones and measures OUT's first full cycle. It gives frequency, power and energy per stage, wake-up, droop and the start of oscillation. `make ringcheck` compares each ring's frequency with the Liberty's delays at the structure's extracted load, its power per stage with C V^2 f from the extracted netlist, and its period with the adder_ring bench's. `python -m kimira.benches.ringload` runs a deck with and without its output loads, and `python -m kimira.benches.ringplot` plots the wake-up of both rings.

kimira__aobuf_1 runs both of its inverters on KAPWR, which enters on its met2 strip, and VPWR only crosses it as a rail. The aobuf bench of `signoff run` holds VPWR at 0 V and KAPWR at the supply, drives A up and down, and gives alive = 1 only when X reaches within 10% of each rail after each edge. It also prints both delays beside the Liberty's at the same slew and load. The planted fault aobuf_on_vpwr puts both inverters on VPWR in the schematic and the layout together, and must fail that row.

The sizing table comes from three studies, the p/n study, the stack width study and the sweep, which you can run again. The width study finds the finger widths of every stack at each strength that it visits and writes cells/kimira__mfa.widths.csv. It takes about 50 s on 8 cores. The sweep needs the extracted kit cells, so run `make extract` first:

    .venv/bin/python -m kimira.study.pnratio --run-dir build/pn
    .venv/bin/python -m kimira.study.widths
    .venv/bin/python -m kimira.study.ringsweep --jobs 8 --ratio 3.34 --run-dir build/sweep

The sweep took about 2 minutes on 8 cores, because it refuses 24 of its 25 points before any ring runs. CI does not repeat the studies. Instead `make test` runs the path-current check (`make pathcheck`), the wiring of con and son in each adder (`make wiring`) and the stage bench against the sweep (`make crosscheck`). `make wiring` reads the netlists in build/extracted and fails on a net with more than 3 fF of wiring unless signoff/pending lists it. doc/sizing.rst gives the results and how the widths follow from them.
