Structures
==========

kimira__ring_mfa is a ripple-carry delay chain of 15 kimira__mfa_1 closed into a ring oscillator by one enable NAND, on a power-gated island behind both header switches. kimira__ring_fa is its twin, built the same way from sky130_fd_sc_hd__fa_1, so that the two can be compared on silicon. Each adder has A = 1 and B = 0, so COUT follows CIN, and the 15 non-inverting stages and the NAND make an odd count of inversions. With EN low the chain rests at all ones.

Both structures are drawn by kimira/structures/ring.py from one instance list, which also writes their schematics (cells/kimira__ring_mfa.spice and cells/kimira__ring_fa.spice). The schematic is never read from the layout.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - PA
     - input
     - A of every adder, held high
   * - PB
     - input
     - B of every adder, held low
   * - EN
     - input
     - B of the enable NAND. Low stops the ring with the chain at all ones
   * - SLEEP1, SLEEP2
     - input
     - through one kimira__aobuf_1 each to kimira__hdr_1 and kimira__hdr_2. High turns the switch off
   * - ISO
     - input
     - clamps the output row's copy of the ring low while the island is off
   * - OUT
     - output
     - the last COUT through the clamp and a sky130_fd_sc_hd__buf_2
   * - OUT16
     - output
     - OUT divided by 16, through a second buf_2
   * - KAPWR
     - supply
     - always-on supply of the switches and buffers, and the island's n-well
   * - VVDD
     - supply
     - the island's switched rail. Leave VVDD unloaded, or give it only a high-impedance probe. The wake-up figures hold with the island alone on it, and a pad there lengthens the wake-up past the specification's 5 ns row
   * - VOUT
     - supply
     - the output row's rail
   * - VGND
     - supply
     - ground of both rows

Layout
------

.. image:: images/kimira__ring_mfa.png
   :width: 100%

.. image:: images/kimira__ring_fa.png
   :width: 100%

The ring row holds the adders with a sky130_fd_sc_hd__tapvgnd_1 wherever the next cell would end more than 28 um from the last tap, the checkerboard spacing of the sky130hd platform's tap cells. Each tap's VPB is joined to KAPWR, so the island's n-well never follows VVDD. The loop is folded into the row: the first half (adder 1 to adder 8) runs left to right on every other place and the second half (adder 9 to adder 15, then the NAND) runs right to left between them, so the row reads adder 1, NAND, adder 2, adder 15, adder 3, adder 14 and so on to adder 8, adder 9. Every carry then passes over one cell at most, and the NAND's output reaches adder 1 beside it. In loop order, as first drawn (commit 6f9013e), the NAND sat at the far end and its output ran back over the whole row: 70 fF on one net of the mirror ring against 35 fF in the twin. With C-only extraction (``signoff extract`` with parasitics = "c" in a private config) that net slowed the mirror ring at tt from 7.93 ns, with the net's capacitors scaled to 6 fF, to 9.13 ns. Folded, in the same extraction, a carry of the mirror ring holds 5.0 to 9.4 fF and one of the twin 4.3 to 5.7 fF, except the two carries that pass the switches (12.8 and 13.1 fF in the mirror ring, 9.5 and 10.3 fF in the twin). kimira__mfa_1 carries left to right as drawn and fa_1 right to left, so each adder is mirrored left to right where that makes it run its half of the loop's way. After the fourth pair come kimira__hdr_1, the two always-on buffers and kimira__hdr_2, so that the rail current runs through at most half the row each way. A met2 KAPWR strap runs along the row at the cells' KAPWR height and joins the switches' and buffers' own strips by abutment. Over each fa_1 of the twin the strap steps up by its own height, because fa_1's CIN has li1 free only from 1.69 to 1.96 um, where a via's met2 would otherwise come too close to the strap.

The output row is mirrored under the ring row, starting under adder 15, so the two rows share the VGND rail and never an n-well. Its VPWR rail is VOUT. The last COUT enters sky130_fd_sc_hd__lpflow_inputiso0p_1 (X = A and not SLEEP, with ISO on SLEEP), which drives OUT through a buf_2 and clocks a divide-by-16 of four sky130_fd_sc_hd__dfxtp_1, each with a sky130_fd_sc_hd__inv_1 from Q to D. A second buf_2 drives OUT16. The output row's taps are sky130_fd_sc_hd__tapvpwrvgnd_1 on VOUT.

Every signal is wired by ring.py. Each pin is reached by an mcon, a met1 pad and a via1 at an access point clear of the cell's own met1, then by a met2 stub to a horizontal met3 track. Nets take tracks from left to right, each the free track nearest its pins, so nets whose extents do not overlap share a track, and no stub crosses the KAPWR strap. Each stub keeps the enclosure of both its vias at both ends, also where a pin's via1 sits almost under the track's via2. PA, PB and EN leave at the left edge, each as a met2 pin, and SLEEP1, SLEEP2, ISO, OUT and OUT16 drop on met2 to the lower edge.

.. list-table::
   :header-rows: 1

   * - Structure
     - Size
     - Instances
   * - kimira__ring_mfa
     - 269.10 x 5.44 um
     - 50
   * - kimira__ring_fa
     - 133.86 x 5.44 um
     - 41

In signoff/kimira.toml each structure is a [[cell]] with row = false, extracted with wire resistance (parasitics = "rc"), so that the droop includes the rails. Its bench stands in for logic and arcs, because an oscillator has no logic of its own. The LEF of a structure closes its wiring into a few obstruction shapes for each layer, because nothing is routed over it.
