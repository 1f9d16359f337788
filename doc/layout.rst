Drawn pixel
===========

The pixel is drawn in Magic Tcl from the kit's device generators (``layout/``), one proc per
block, and ``make layout`` writes every block to ``build/layout/``. It is square, 39.85 um on a
side, so the tile samples the image alike in both directions, and every line that a row or a
column shares runs straight through it. Pixels abut in both directions with no wiring between
them.

The pixel has two columns. On the left the sense node sits at the bottom and the comparator above
it, both placed upside down, so that pd rises from the node to the comparator's inp on a lane at
the left edge, and the sense node's drops and the comparator's en and trip all leave towards the
middle. On the right the logic (latch and eight memory bits) sits at the top, with the range
inverter and the tracks to the latch under it. The band above the logic, 2.75 um high, holds only
the vertical lines.

.. image:: pixel_layout.png

The picture is made from the built GDS by ``make layout-png``.

.. list-table::
   :header-rows: 1

   * - Block
     - Width (um)
     - Height (um)
     - Placed at x, y (um)
   * - pixel (pitch)
     - 39.85
     - 39.85
     -
   * - sense_node
     - 16.12
     - 15.17
     - 0.6, 0 (upside down)
   * - comparator
     - 18.45
     - 21.2
     - 1.6, 15.9 (upside down)
   * - pixel_logic
     - 20.0
     - 22.9
     - 19.8, 14.2

The pixel's area is 1588 um2.

Through-lines
-------------

Every vertical line is Metal4 over the full height and every horizontal line Metal5 over the
full width. The Metal5 lines lie above the end of the pd lane, over the comparator's tail and the
memory bits, away from the sense node's Metal5 plane.

.. list-table::
   :header-rows: 1

   * - Line
     - Direction
     - Centre (um)
   * - vss (edge)
     - vertical
     - 0.1 and 39.75, 0.2 um wide, so two pixels' edge lines make one
   * - vss (shield)
     - vertical
     - 3.5
   * - st_int, range, vc
     - vertical
     - 4.7, 5.9, 7.1
   * - vbn, vref
     - vertical
     - 11.0, 16.8
   * - g0, bl0, ..., g7, bl7
     - vertical
     - 22.36 to 39.235 at a 1.125 um pitch
   * - vdd, vss, rs
     - horizontal
     - 31.3, 32.8, 34.0

A vss line stands at each vertical edge, so the pd lane never faces a neighbour's line. vc lies
between st_int and vbn: the fall of st_int at the release must not reach vbn, which sets every
tail of the column (``doc/failures.rst``). The via cuts on the two edge lines sit at different
heights, because the edge lines of neighbouring pixels touch.

Matching
--------

- The cmim array is 4 by 3 units of one size. The two low-range units sit side by side in the
  middle row, next to the hole that takes the node's via stack, and the nine added units
  surround them. The Metal5 bottom plates form one vss plane. The TopMetal1 plates are strips of
  the kit's minimum width (1.64 um), and the rows are 1 um further apart than the columns, which
  both cut the sidewall from the node's plate to the added plates.
- The input pair is a cross-coupled quad: each device is two units of equal width, one in each
  row (M1 M2 over M2 M1), sharing the tail contact, with a dummy at each row end. The dummies are
  1 um long, because dummies of the full 4.8 um would add 10 um to each row.
- The mirror load is one row of ten fingers, M3 M3 M4 M4 M4 M4 M3 M3 between two dummies tied to
  vdd, so both devices share one centroid.

Sense node
----------

The node leaves the capacitor array on Metal4 through the hole at the left edge, into a lane
0.6 um from the pixel's edge, and runs straight down to the comparator. The array stands 1 um in
from the edge and the Metal5 plane is open over the lane and for 2.6 um above and below the
node's stack, because a node wire under the plane has about three times the capacitance to vss
of one in the open. A vss Metal4 line stands between the lane and the first column line. Where
node wiring lies under the column lines it is covered by vss Metal3: over the strip of switches,
and in the comparator over the inp wire and the two inp gates only. The TopMetal1 plates lie
above the vss Metal5 plane, except near the stack, where no column line runs under them.

The wiring on pd in the extracted pixel is 10.1 fF: 6.9 fF to vss, 1.05 fF to the added
capacitance node (parked at vc in the low range), 0.61 fF to vref, 0.46 fF to the comparator's
d1, 0.24 fF to vc and 0.24 fF to the comparator's out, and the rest below 0.2 fF each. The
figures are from ``signoff extract signoff/pixel.toml pixel``. At tt the ratio bench reads the
extracted low-range node as about 40.5 fF plus the wiring on pd (``signoff sim
signoff/pixel.toml ratio --corner tt`` at three stages of the wiring), so a node of 49.5 to
51 fF, which the gain row at typical needs, takes 9.0 to 10.5 fF of wiring. The wiring is
therefore not cut further.

The coupling from pd to each line is read from the extracted pixel by ``make coupling``
(``layout/coupling.py``). Every line stays below 0.02 fF.

.. list-table::
   :header-rows: 1

   * - Line
     - Coupling to pd (fF, extracted)
   * - g0
     - 0.0067
   * - bl0
     - 0.0027
   * - g1
     - 0.0048
   * - bl1
     - 0.0047
   * - g2
     - 0.0041
   * - bl2
     - 0.0042
   * - g3
     - 0.0026
   * - bl3
     - 0.0026
   * - g4
     - 0.0015
   * - the other seven
     - 0
   * - total
     - 0.0337

The left edge is not covered by these figures. If the pixels of a row are placed side by side
without mirroring, the lane lies about 0.9 um from the neighbouring pixel's bl7, which the
extraction of one pixel does not see.

Range ratio
-----------

The bright range is centred on the extracted pixel with the gate capacitor XMcap, 23 um by
2.08 um in five fingers of 4.6 um, so that the ratio sits near 4.03 at tt; the other corners lie
between 3% below it (fs_hot) and 0.4% above it. The schematic carries no wiring on the node and
reads high: on it the same bench gives 4.344 at tt (40.2 fF and 174.5 fF, ``signoff sim
signoff/pixel.toml ratio --corner tt --schematic``).

.. list-table::
   :header-rows: 1

   * - Corner
     - Ratio
     - Low node (fF)
     - Bright node (fF)
   * - tt
     - 4.030
     - 50.6
     - 203.9
   * - ss_cold
     - 4.046
     - 51.7
     - 209.2
   * - ff_hot
     - 3.999
     - 49.8
     - 199.3
   * - sf_cold
     - 4.046
     - 50.1
     - 202.7
   * - fs_hot
     - 3.905
     - 53.2
     - 207.7

Figures are from the extracted pixel, bench ``ratio`` of ``signoff run signoff/pixel.toml``.

Magic gives the release-compensation dummy, whose source and drain are both on the node, the
node's whole Metal1 area as source junction area (0.59 um2 and 7.4 um against 0.05 um2 and
0.98 um on the schematic). The node's Metal1 is therefore kept small: the pair's gate contacts
cover 15% of the gate length, and pd runs on Metal2 and Metal4.
