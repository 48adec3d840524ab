Gain-cell wire load over its budget
===================================

The gain-cell nets A, B and T may carry at most 0.3 pF of wire and VB 0.5 pF (see the
architecture's parasitic budget). All figures below are from the extracted layout: Magic's
capacitance-only netlist from ``signoff extract signoff/ota.toml ota``, summed per net,
coupling included, by ``tools/wirecap.py``.

The first whole draw put every trunk in one region at the cell's right edge, so each net
that left its channel ran a Metal3 track across the full 200 um row and a Metal4 trunk beside
the others. The emitter straps in the gain cell were 0.6 um wide.

.. list-table::
   :header-rows: 1
   :widths: 46 9 9 9 9 9 9

   * - Draw
     - A
     - B
     - T
     - VB
     - S1
     - D1
   * - 1: trunks at the right edge, 0.6 um emitter straps (fF)
     - 294
     - 291
     - 306
     - 413
     - 162
     - 88
   * - 2: trunks at the free column nearest their pins, rows reordered (fF)
     - 307
     - 300
     - 302
     - 424
     - 84
     - 33
   * - 3: as 2, 0.3 um emitter straps, Q1/Q2 base tied to collector in each cell
     - 318
     - 313
     - 285
     - 419
     -
     -
   * - 4: as 3 with the base strap kept, MF1C to MC2C moved under the gain cell, trunks 1 um apart
     - 268
     - 265
     - 285
     - 409
     - 101
     - 35

Cause: most of the load on A, B and T is the gain cell itself, 16 row straps each and the
npn13G2 cells' own metal. The rest was the trunk run from the gain cell down to the row that
uses the net, and long parallel trunks. In draw 3 we dropped the Q1/Q2 base strap and tied
each base strip to the collector strip inside its cell. At 0.25 um from the emitter metal
that jumper coupled about 20 fF more to A and B than the strap it replaced. Moved out to
1.5 um, the jumper made the extraction lose the diodes' base and collector terminals (LVS
mismatch on A, B and VB), so the base strap stayed.

Fix: the devices that use A, B, C3 and C4 sit in the row just under the gain cell, and MNT
(on T) one row below. Each trunk takes the free Metal4 column nearest the middle of its pins
and keeps 1 um from other trunks, and the emitter straps are 0.3 um wide. T keeps the least
margin, 15 fF.
