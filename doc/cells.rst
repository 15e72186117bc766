Cells
=====

Every cell sits in a 2.72 um row of sky130_fd_sc_hd with 0.46 um sites. VPWR and VGND are 0.48 um met1 rails on the top and bottom edges, with li1 under them, and signal pins are li1. Pull-ups are pfet_01v8_hvt and pull-downs nfet_01v8, at L = 0.15 um. The cells are tapless, so rows take the kit's tap cells.

kimira__mfa_1
-------------

The 28-transistor mirror full adder with an x1 output stage, 35 sites (16.10 um, 43.79 um\ :sup:`2`) wide, against 16 sites for sky130_fd_sc_hd__fa_1 and a budget of 36. Its carry stage is sized at strength 1 and its sum stage at strength 0.4, every worst-case path carries its stage's reference current within 10%, and doc/sizing.rst derives its networks, Euler paths and widths.

.. image:: images/kimira__mfa_1.png
   :width: 100%

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - A, B, CIN
     - input
     -
   * - COUT
     - output
     - AB + CIN (A + B)
   * - SUM
     - output
     - A xor B xor CIN
   * - VPWR, VGND, VPB, VNB
     - supply
     -

The layout is placed from cells/kimira__mfa.stick, and ``make pictures`` draws the image above from the built GDS. Every pfet finger is 0.975 um, so the p side is one strip with no break, from son at the left edge through the sum stage, the SUM inverter, the carry stage and the COUT inverter to cp2 at the right edge. n diffusion lies only under columns with an nfet, in pieces at least two columns apart. cn1 and sn2 are the only inner nodes without a contact, each one region shared by two single-finger nfets. Devices are grouped by gate net, so each group of poly columns takes one strap and one contact, and where two groups crowd each other the generator back-tracks. The nets are then wired in li1 and met1 by the router in kimira/layout/router.py, which keeps every two nets' li1 two grid steps apart and never stacks two mcons on neighbouring met1 rows. The cell has no met2. Before routing, one li1 node of each signal pin is chosen and met1 is kept off it, so that a router's mcon landing fits there, and the generator fails if it does not. The pin shape is then the whole li1 shape under the label, as in the kit's cells. With only the 0.17 um square under the label as the pin, the rest of that li1 became an obstruction that touched the pin, and OpenROAD's detailed router found no access point on CIN of kimira__mfa_2. ``make pinaccess`` runs the router's pin access on both cells in all four orientations and at each of the 17 offsets between the 0.46 um sites and the 0.34 um met1 tracks, and fails if any signal pin has no access point.

kimira__mfa_2
-------------

The same core as kimira__mfa_1 with both output inverters doubled, as the kit's fa_2 doubles fa_1's. Each inverter has 2 nfet fingers of 0.58 um and 4 pfet fingers of 0.975 um. The cell is 39 sites (17.94 um, 48.80 um\ :sup:`2`) wide, against 18 sites for sky130_fd_sc_hd__fa_2, and within its budget of 42 sites. Its pins and functions are those of kimira__mfa_1.

.. image:: images/kimira__mfa_2.png
   :width: 100%

The stick diagram has a section of its own in cells/kimira__mfa.stick, with the columns of kimira__mfa_1 and each inverter's two extra pfet fingers beside its first two. The two nfet fingers of each inverter share their VGND source.

kimira__rdfxtp_1
----------------

A rising-edge D flip-flop whose slave latch keeps its value while VPWR is switched off. It is 23 sites (10.58 um, 28.78 um\ :sup:`2`) wide, against 16 sites (7.36 um, 20.02 um\ :sup:`2`) for sky130_fd_sc_hd__dfxtp_1 and a budget of 24.

.. image:: images/kimira__rdfxtp_1.png
   :width: 100%

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - CLK
     - input
     - clock, rising edge
   * - D
     - input
     - data
   * - SAVE
     - input
     - while high, the slave holds and CLK is ignored
   * - Q
     - output
     - the stored value
   * - KAPWR
     - supply
     - always-on supply of the clock logic and the slave, on met2
   * - VPWR, VGND, VPB, VNB
     - supply
     -

The flop is clocked on CLK and not SAVE (``clocked_on : "CLK&!SAVE"``, ``next_state : "D"``). SAVE may change only while CLK is low, and it must be launched from a falling CLK edge. These rules bind the flop's Liberty and its retention bench (doc/results.rst):

- A rising SAVE is checked against the rising CLK edge (setup_rising and hold_rising, rise_constraint only). A falling SAVE is checked by a setup to the rising CLK edge (fall_constraint) and a hold to the falling edge, so a SAVE that arrives after the next rising edge is a violation.
- Retention is judged on both values of every bit. D is changed while the island sleeps, and Q is read after SAVE falls and before the next CLK edge.

Circuit
~~~~~~~

The internal clock ck is made from CLK by one inverter (ckb) and a NOR of ckb and SAVE, so ck is CLK and not SAVE, and a third inverter makes ckn. The master latch is a transmission gate from D, an inverter and a clocked inverter that closes the loop. It is transparent while ck is low. The slave latch is built the same way behind a transmission gate from the master's output (mb), and it is transparent while ck is high. Q is an inverter on the slave's input node (sa).

.. list-table::
   :header-rows: 1

   * - Group
     - Devices
     - Supply
     - Widths (um)
   * - CLK inverter
     - MNCK, MPCK
     - KAPWR
     - n 0.42, p 0.42
   * - NOR (ckb, SAVE) to ck
     - MNCB, MNSV, MPSV1, MPCB1, MPSV2, MPCB2
     - KAPWR
     - n 0.42, p 1.0 in two stacks of two
   * - ck inverter to ckn
     - MNCI, MPCI
     - KAPWR
     - n 0.42, p 1.0
   * - master: gate from D, inverter, clocked inverter
     - MNTM, MPTM, MNMI, MPMI, MNMD, MNMC, MPMD, MPMC
     - VPWR
     - 0.42
   * - slave: gate from mb, inverter, clocked inverter
     - MNTS, MPTS, MNSI, MPSI, MNSD, MNSC, MPSD, MPSC
     - KAPWR
     - 0.42
   * - Q inverter
     - MNQ, MPQ
     - VPWR
     - n 0.65, p 1.0

Every pull-up is pfet_01v8_hvt and every pull-down nfet_01v8, at L = 0.15 um. The choices follow from the clock load and the power-down:

- CLK drives only the gates of one minimum inverter, so its load is close to the least that a static gate can present.
- The NOR's pull-up is two stacks of 1.0 um pfets side by side, because ck rises through it at every rising CLK edge and it drives six gates. With one stack of 0.84 um pfets the master closed late, and the flop needed 210 ps of hold time at tt (doc/design_review.rst, row R1).
- The clock logic runs on KAPWR. With SAVE high, ck stays low while VPWR is off, so the slave's transmission gate stays off and its clocked inverter keeps the loop closed.
- The master runs on VPWR. It holds nothing across a power-down, and SAVE keeps it transparent, so it follows D again as soon as VPWR returns.
- The Q inverter runs on VPWR, because Q only drives cells of the island, which lose power with it. It reads sa, so Q shows the kept value as soon as VPWR is back.
- All pfets share the n-well VPB, which is KAPWR on the island. The pfets whose sources are at VPWR then have their junctions reverse-biased while VPWR is off, and no p+ source at KAPWR sits in a well that falls.

The schematic (cells/kimira__rdfxtp_1.spice) is written by kimira.schematic from the device table cells/kimira__rdfxtp_1.devices.csv, which is the design's source. The Verilog model (verilog/kimira__rdfxtp_1.v) captures D on each rising edge of CLK and not SAVE. kimira.char.verilog writes it with its path delays and the setup and hold of D from the tt Liberty.

Layout
~~~~~~

The flop is placed from cells/kimira__rdfxtp_1.stick by kimira/cells/rdfxtp.py with the adders' generator (kimira/layout/cell.py). Each side has four diffusion strips, so the cell has three breaks: the CLK inverter at the left edge, which keeps the CLK pin short, the ck inverter and the NOR, the Q inverter, and the slave and master in one strip. A transmission gate and a clocked inverter take their p and n clock devices on opposite phases, so each column pairs one latch's p device with the other latch's n device of the same phase, and four of the latches' clock devices stand alone in their columns, as does the NOR's second pfet stack. The series nodes cx1, cx2, mn, mp, sn and sp are each shared by exactly two single-finger devices, so they are plain diffusion with no contact. The generator refuses a contactless node that any other device or finger touches, because LVS would then see chains that the schematic does not have.

KAPWR is a met2 strip 0.26 um high across the whole width of the cell, centred 2.21 um above its lower edge, so the KAPWR strips of abutted always-on cells join. In a flipped row the strip lies 0.51 um above the row's lower edge. Each of the three KAPWR diffusion regions climbs to it through a contact stack (licon, li1, mcon, a 0.32 by 0.26 um met1 pad and a via), and the in-cell router keeps other met1 and vias clear of those pads. The p contact row lies under the strip, so a pin with no gate (D and Q) sits on its n stub, where OpenROAD's detailed router can reach it. ``make pinaccess`` covers the flop as it does the adders.

``signoff run signoff/kimira.toml`` at commit 4b94109 passes drc, abutment, lvs, pex, lef and original for the flop, and its logic check finds the extracted flop in agreement with the Verilog model at tt and ss. The fault swap_save_clk_layout exchanges the CLK and SAVE labels in the layout only, and lvs must fail on it.

Retention
~~~~~~~~~

The flop keeps its value through a power-down when you drive it in this order. SAVE is raised while CLK is low, VPWR is switched off and on again, and SAVE is released while CLK is low. While VPWR is off, Q is unpowered and reads low, and D may take any value. The table gives the sequence of the retention bench (benches/retention.sp), with the two flops of the bench side by side (the one storing 1, then the one storing 0).

.. list-table::
   :header-rows: 1

   * - Step
     - Time
     - CLK
     - SAVE
     - D
     - VPWR
     - Expected Q
   * - store
     - 2 ns
     - rises
     - 0
     - 1, 0
     - on
     - 1, 0
   * - save
     - 6 ns
     - 0
     - rises
     - 1, 0
     - on
     - 1, 0
   * - power down
     - 8 ns
     - 0
     - 1
     - 1, 0
     - falls to 0 V (below 0.1 V from 10.9 ns)
     - low, unpowered
   * - change D
     - 10 ns
     - 0
     - 1
     - 0, 1
     - off
     - low, unpowered
   * - power up
     - 40 ns
     - 0
     - 1
     - 0, 1
     - rises
     - 1, 0
   * - release
     - 48 ns
     - 0
     - falls
     - 0, 1
     - on
     - 1, 0 (read at 50 ns)
   * - next edge
     - 52 ns
     - rises
     - 0
     - 0, 1
     - on
     - 0, 1

At the end of sleep the slave's node sb must sit at KAPWR in the flop storing 1 and at 0 V in the flop storing 0, and sa the other way round. held is 1 only when this holds and Q comes back to both values. doc/results.rst gives the figures at tt and ss and the planted fault slave_on_vpwr, which puts the slave on VPWR and must read held = 0.

Clock-pin load
~~~~~~~~~~~~~~

The clkpin bench (benches/clkpin.sp) drives the CLK pins of the extracted kimira__rdfxtp_1 and the extracted sky130_fd_sc_hd__dfxtp_1 from separate sources with 0.1 ns ramps, with D low, SAVE low and KAPWR at the supply. A first edge captures D, so the measured rising and falling edges find the same state. A charge meter on each source (a current-controlled current source into 1 F) gives the charge of each edge, and cap_ff is the mean of the rising and falling charge over the swing, as Liberty's capacitance is. A third source drives a 2 fF capacitor, and kimira.benches.clkpin fails the run unless it reads within 1% on both edges and CLK sits within 1% of its rails at each reading.

.. list-table::
   :header-rows: 1

   * - Corner
     - kimira__rdfxtp_1
     - dfxtp_1, same bench
     - Ratio
     - Limit on kimira__rdfxtp_1
   * - tt
     - 1.500 fF
     - 2.037 fF
     - 0.736
     - 1.794 fF
   * - ss
     - 1.454 fF
     - 1.993 fF
     - 0.729
     - 1.657 fF

The figures come from ``signoff sim signoff/kimira.toml clkpin`` at each corner, at commit 4b94109. Both capacitance rows are met. The ratio misses its stretch target of 0.6, which stands in signoff/pending. The CLK wiring of the extracted flop is about 0.42 fF (hand sum below). Taking the rest of the bench figure as the gates' share, the target of 1.22 fF at tt would need that wiring below about 0.14 fF.

``make clkcheck`` compares the bench at tt with a hand sum from the extracted netlist (figures below from commit 4b94109). Each gate on CLK counts C\ :sub:`ox` W L and its two overlaps, the drain's twice because the drain swings the other way, with the oxide thickness and overlap capacitance of the kit's model cards. Each wiring capacitor on CLK counts once, and twice where it couples to such a drain. The sum is 1.422 fF of gates and 0.420 fF of wiring, and the bench's 1.500 fF is 0.81 times it. The check fails beyond 25%. The same sum reads 2.44 fF for dfxtp_1 against its bench figure of 2.04 fF (0.83 times), because a gate draws less than C\ :sub:`ox` W L over a swing.

kimira__hdr_1 and kimira__hdr_2
-------------------------------

The header switches connect the island's VPWR rail to the always-on supply KAPWR. Each is a single strip of pfet_01v8_hvt fingers, 1.0 um wide at L = 0.15 um, in the n-well half of the row. Sources (KAPWR) and drains (VPWR) alternate along the strip. Every source climbs through an mcon and a via to the met2 KAPWR strip, and every drain runs in li1 straight into the VPWR rail. The gates meet in one poly strap below the strip, contacted at every finger, and the li1 over those contacts is the SLEEP pin. SLEEP high turns the island off.

.. list-table::
   :header-rows: 1

   * - Cell
     - Fingers
     - Total width
     - Sites (budget)
     - Area
   * - kimira__hdr_1
     - 9
     - 9 um
     - 11 (14)
     - 13.76 um\ :sup:`2`
   * - kimira__hdr_2
     - 18
     - 18 um
     - 20 (26)
     - 25.02 um\ :sup:`2`

.. image:: images/kimira__hdr_1.png
   :width: 60%

.. list-table::
   :header-rows: 1

   * - Pin
     - Layer
     - Function
   * - SLEEP
     - li1
     - input, high turns the switch off
   * - KAPWR
     - met2 strip, 0.26 um high, centred 2.21 um above the lower edge
     - always-on supply, the switch's source and its n-well
   * - VPWR
     - met1 rail
     - switched supply of the island
   * - VGND
     - met1 rail
     - ground and the substrate

The switch is also a well tap, as the kit's tap cells are. An n+ tap at its left edge joins the n-well to KAPWR, and p+ taps under every fourth diffusion column join the substrate to VGND. VPB and VNB are therefore not pins, and the schematic (cells/kimira__hdr_1.spice, written by kimira.schematic from cells/kimira__hdr.devices.csv) has the ports SLEEP, KAPWR, VGND and VPWR. The implants follow the kit's tap cells at the cell's edges (nsdm along the VGND edge, the tap's nsdm 0.38 um above a neighbour's nsdm), so the switch abuts any cell of the row.

kimira/cells/hdr.py draws both cells from the device table, with every dimension from the rule and template tables, and fails when a cell exceeds its site budget. The finger count of each switch comes from the switch study (doc/results.rst).

kimira__aobuf_1
---------------

The always-on buffer drives the island's control nets (SLEEP, SAVE and CLK) from cells that keep working while VPWR is off. X = A through two inverters, both supplied from KAPWR and VGND, each with an nfet of 0.52 um and a pfet of 0.79 um, the strength of the kit's x1 buffer. VPWR crosses the cell as a rail so that the cell abuts others, and it connects to nothing inside. The cell is 5 sites (2.30 um, 6.26 um\ :sup:`2`) wide, against a budget of 6 and 3 sites for sky130_fd_sc_hd__buf_1 and sky130_fd_sc_hd__lpflow_clkbufkapwr_1.

.. image:: images/kimira__aobuf_1.png
   :width: 40%

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - A
     - input
     -
   * - X
     - output
     - A
   * - KAPWR
     - supply, met2 strip centred 2.21 um above the lower edge
     - feeds both inverters
   * - VPWR
     - supply, met1 rail
     - not connected inside the cell
   * - VGND, VPB, VNB
     - supply
     -

The layout is placed by the stick generator from cells/kimira__aobuf_1.stick and cells/kimira__aobuf_1.devices.csv. The two inverters share one diffusion region on each side, KAPWR above and VGND below, and that KAPWR region climbs through an mcon and a via to the met2 strip. The two gate columns are neighbours, so the output inverter's gate contact sits on an empty column after X, and the generator places it there.

Parts not built yet
-------------------

The rules below bind these parts when they are built. Each stands in signoff/pending until then.

Island rows of the routed block
   The block already draws a continuous met2 KAPWR strip along every row at the cells' KAPWR height, with via stacks to the met4 straps (doc/block.rst), so that a flop placed between two straps is still fed. Every cell with KAPWR keeps its strip at that height, and cells without KAPWR keep met2 free for the strip.

kimira__capreg_mfa
   The capture bench stores complementary patterns in two runs, so that every one of the nine bits holds both values through a power-down, and it changes the operands during sleep so that a false capture on the release of SAVE shows.
