Drawn pixel
===========

The pixel is drawn in Magic Tcl from the kit's device generators (``layout/``), one proc per
block, and ``make layout`` writes every block to ``build/layout/``. From the bottom up the pixel
holds the comparator, the range inverter, the sense node and the pixel logic (latch and eight
memory bits). The sixteen column lines run on Metal4 over the whole height in the order g0 bl0 g1
bl1 ... g7 bl7, so pixels in a column share them by abutment.

.. image:: pixel_layout.png

The picture is made from the built GDS by ``make layout-png``.

.. list-table::
   :header-rows: 1

   * - Block
     - Width (um)
     - Height (um)
   * - pixel (pitch)
     - 21.0
     - 64.77
   * - comparator
     - 18.45
     - 21.2
   * - sense_node
     - 14.5
     - 14.8
   * - pixel_logic
     - 20.0
     - 22.9

The pixel's area is 1360 um2 at that pitch.

Matching
--------

- The cmim array is 4 by 3 units of one size. The two low-range units sit side by side in the
  middle row, next to the hole that takes the node's via stack, and the nine added units
  surround them. The Metal5 bottom plates form one vss plane. The rows are 1 um further apart
  than the columns, which cuts the sidewall from the node's TopMetal1 to the added plates.
- The input pair is a cross-coupled quad: each device is two units of equal width, one in each
  row (M1 M2 over M2 M1), sharing the tail contact, with a dummy at each row end. The dummies are
  1 um long, because dummies of the full 4.8 um would add 10 um to each row.
- The mirror load is one row of ten fingers, M3 M3 M4 M4 M4 M4 M3 M3 between two dummies tied to
  vdd, so both devices share one centroid.

Sense node
----------

The node leaves the capacitor array through the hole at the left edge and runs down the left
side of the pixel on Metal4, with a vss Metal4 line between it and the first column line. Where
node wiring lies under the column lines (the strip of switches and the comparator's input pair)
it is covered by vss Metal3, and the TopMetal1 plates lie above the vss Metal5 plane. The
coupling from pd to each line is read from the extracted pixel by ``make coupling``
(``layout/coupling.py``). Every line stays below 0.02 fF.

.. list-table::
   :header-rows: 1

   * - Line
     - Coupling to pd (fF, extracted)
   * - g0
     - 0.0029
   * - g1
     - 0.0015
   * - g4
     - 0.0012
   * - the other thirteen
     - 0
   * - total
     - 0.0056

Range ratio
-----------

The drawn low-range node is larger than the schematic's, and the range ratio misses its limit at
three of the five corners. The schematic carried 2 fF of wire estimate on the node. The drawn
node carries about 11.6 fF of wiring: about 4.9 fF in the comparator's input pair and its wiring
(poly of the 4.8 um gates over field, the inp wire under its shield), about 5 fF in the sense
node (plate fringe to the vss plane, the added plates, the shield over the strip) and the rest
in the wire between them. The capacitor units and the gate capacitor have to be re-centred with
the extracted node. On the schematic the same bench gives 4.153 at tt (47.8 fF and 198.6 fF).

.. list-table::
   :header-rows: 1

   * - Corner
     - Ratio
     - Low node (fF)
     - Bright node (fF)
   * - tt
     - 3.790
     - 59.7
     - 226.4
   * - ss_cold
     - 3.834
     - 61.6
     - 236.0
   * - ff_hot
     - 3.737
     - 58.2
     - 217.3
   * - sf_cold
     - 3.801
     - 59.2
     - 225.2
   * - fs_hot
     - 3.691
     - 62.3
     - 229.9

Figures are from the extracted pixel, bench ``ratio`` of ``signoff run signoff/pixel.toml``.

Magic gives the release-compensation dummy, whose source and drain are both on the node, the
node's whole Metal1 area as source junction area (0.59 um2 and 7.4 um against 0.05 um2 and
0.98 um on the schematic). The node's Metal1 is therefore kept small: the pair's gate contacts
cover 15% of the gate length, and pd runs on Metal2 and Metal4.
