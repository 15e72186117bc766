Cells
=====

Every cell sits in a 2.72 um row of sky130_fd_sc_hd with 0.46 um sites. VPWR and VGND are 0.48 um met1 rails on the top and bottom edges, with li1 under them, and signal pins are li1. Pull-ups are pfet_01v8_hvt and pull-downs nfet_01v8, at L = 0.15 um. The cells are tapless, so rows take the kit's tap cells.

kimira__mfa_1
-------------

The 28-transistor mirror full adder with an x1 output stage, 40 sites (18.40 um) wide, against 16 sites for sky130_fd_sc_hd__fa_1. Its carry stage is sized at strength 1 and its sum stage at strength 0.5, and doc/sizing.rst derives its networks, Euler paths and widths.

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

The layout is placed from cells/kimira__mfa.stick, and ``make pictures`` draws the image above from the built GDS. Devices are grouped by gate net, so each group of poly columns takes one strap and one contact. The p side is two strips with one diffusion break: the COUT inverter with the carry stage, and the sum stage with the SUM inverter. Where two groups crowd each other, the generator back-tracks and may put a contact in the gap of the break. Where the finger width changes along a strip, the diffusion steps inside a region that has no gate beside the step. The nets are then wired in li1 and met1 by the router in kimira/layout/router.py, which keeps every two nets' li1 two grid steps apart and never stacks two mcons on neighbouring met1 rows. The cell has no met2. Before routing, one li1 node of each signal pin is chosen and met1 is kept off it, so that a router's mcon landing fits there, and the generator fails if it does not. The pin shape is then the whole li1 shape under the label, as in the kit's cells. With only the 0.17 um square under the label as the pin, the rest of that li1 became an obstruction that touched the pin, and OpenROAD's detailed router found no access point on CIN of kimira__mfa_2. ``make pinaccess`` runs the router's pin access on both cells in all four orientations and at each of the 17 offsets between the 0.46 um sites and the 0.34 um met1 tracks, and fails if any signal pin has no access point.

kimira__mfa_2
-------------

The same core as kimira__mfa_1 with both output inverters doubled, as the kit's fa_2 doubles fa_1's. Each inverter has 2 nfet fingers of 0.63 um and 5 pfet fingers of 0.845 um. The cell is 47 sites (21.62 um) wide, against 18 sites for sky130_fd_sc_hd__fa_2, and within its budget of 56 sites. Its pins and functions are those of kimira__mfa_1.

.. image:: images/kimira__mfa_2.png
   :width: 100%

The stick diagram has a section of its own in cells/kimira__mfa.stick. The wider inverters move the routing of A, B, CIN, con and son between the two stages into one channel, where the router found no solution in 150 passes, so the x2 cell has one empty column more in the diffusion break. The SUM inverter's pfets are wider than the sum stage's, so the diffusion steps in a region between them, as it does before the carry stage.

Cells not drawn yet
-------------------

The rules below bind these cells when they are drawn. Each stands in signoff/pending until then.

kimira__rdfxtp_1
   The function is ``clocked_on : "CLK&!SAVE"``. SAVE may change only while CLK is low, and it must be launched from a falling CLK edge. A rising SAVE is checked against the rising CLK edge (setup_rising and hold_rising, rise_constraint only). A falling SAVE is checked by a setup to the rising CLK edge (fall_constraint) and a hold to the falling edge, so a SAVE that arrives after the next rising edge is a violation. Retention is judged on both values of every bit: D is changed while the island sleeps, and Q is read after SAVE falls and before the next CLK edge.

kimira__hdr_1, kimira__hdr_2, kimira__aobuf_1
   KAPWR is a horizontal met2 strip across the full width of each cell that has it, at one height for every such cell.

Routed block
   The floorplan draws a continuous met2 KAPWR strip along every island row at the cells' KAPWR height, with vias to the met4 straps, so that a flop or always-on buffer placed between two straps is still fed. Cells without KAPWR keep met2 free for the strip.

kimira__capreg_mfa
   The capture bench stores complementary patterns in two runs, so that every one of the nine bits holds both values through a power-down, and it changes the operands during sleep so that a false capture on the release of SAVE shows.
