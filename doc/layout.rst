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
   * - range, vc
     - vertical
     - 5.9, 7.1
   * - vbn, vref
     - vertical
     - 11.0, 16.8
   * - st_int
     - vertical
     - 21.73, in the logic's lane
   * - g0, bl0, ..., g7, bl7
     - vertical
     - 22.36 to 39.235 at a 1.125 um pitch
   * - vdd, vss, rs
     - horizontal
     - 31.3, 32.8, 34.0

A vss line stands at each vertical edge, so the pd lane never faces a neighbour's line. st_int
is the one line that swings at the release, so it stays away from the sense node, vbn and the
references: it runs in the logic's lane beside g0 and meets the latch through a Metal2 jog under
the range inverter (``doc/failures.rst``). range lands on a short Metal4 stub and reaches its line
through Metal5, so the column line joins the range gates only at Metal5 (antenna rule Ant.b).
The via cuts on the two edge lines sit at different heights, because the edge lines of
neighbouring pixels touch.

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

The node leaves the capacitor array on Metal4 through the hole at the array's left edge, into a
lane at x = 1.2 um, and rises beside the comparator into its inp wire. Over the sense node the
lane is Metal4. Above it the lane is carried on Metal5, where it sees the vss edge line only
across a level: on Metal4 alongside that line it gave pd 0.8 fF more. A vss Metal5 strip lies
over the edge line beside the Metal5 lane, because without it the left neighbour's bl7 coupled
0.036 fF to pd across the edge. The array stands 1 um in from the sense node's edge and the
Metal5 plane is open over the lane and for 2.6 um above and below the node's stack, because a
node wire under the plane has about three times the capacitance to vss of one in the open. In
the comparator the inp wire and the two inp gates are covered by vss Metal3.

The wiring on pd in the extracted pixel is 10.8 fF: 7.5 fF to vss, 1.05 fF to the added
capacitance node (parked at vc in the low range), 0.62 fF to vref, 0.40 fF to the comparator's
d1, 0.25 fF to vc, 0.25 fF to the comparator's out, and the rest below 0.2 fF each (``signoff
extract signoff/pixel.toml pixel``). A node of 49.5 to 51 fF at tt, which the gain row at
typical needs, takes 9.0 to 10.5 fF of wiring on the tall pixel drawn before, and the gain row
leaves room for the rest.

``make coupling`` places the pixel 3 by 3 at its pitch, extracts the block flat in Magic
(``layout/coupling.tcl``) and reads the centre pixel's pd against every through-line of its own
and of its eight neighbours (``layout/coupling.py``). Lines that move during a frame or a read
must each stay below 0.02 fF, and the make target fails otherwise. vc, vref and vdd are the
node's own references, held by low-impedance sources, and are listed without a bound.

.. list-table::
   :header-rows: 1

   * - Line
     - Coupling to pd (fF, extracted 3 by 3 block)
   * - own vbn
     - 0.0183
   * - own range
     - 0.0148
   * - left bl7, g7, bl6, g6, bl5
     - 0.0064, 0.0038, 0.0030, 0.0023, 0.0012
   * - own rs
     - 0.0016
   * - every other line of the block
     - 0
   * - own vref, vc and vdd (references)
     - 0.618, 0.248, 0.186

Most of the vbn figure (0.0157 fF) lies inside the comparator, where the bias wire passes the
pair.

Tile
----

``layout/tile.tcl`` places the pixel 16 by 16 as one Magic array at its pitch, 637.6 um on a
side, with row 0 at the bottom and column 0 on the left. Every pixel carries its own substrate and
well taps, so the array's edges need none. The lines end at the array's edges, where they are the
tile's ports until the periphery of the next level joins them:

- every line of a column (g0 to g7, bl0 to bl7, vbn, st_int, range, vc and vref) ends at the bottom
  edge as that column's port (for example ``bl3_c12``);
- rs is each row's port (``rs_r0`` to ``rs_r15``) and pd each pixel's (``pd_r{row}_c{column}``);
- the rows' vdd bands are joined by a Metal4 strap just outside the left edge, and vss needs no
  strap, because the edge lines and the shield join every row's band to every column.

``cells/tile.spice`` is the reference for LVS: a ``tile_column`` of 16 pixels and a ``tile`` of
16 columns, 610 ports in all. ``signoff/tile.toml`` holds the tile's DRC, LVS and extraction, the
two pitch rows and a planted fault, a pixel placed upside down at row 7, column 7, whose rs and
vdd bands then miss those of its neighbours. ``make antenna`` runs the kit's antenna deck on the
tile, which signoff does not run, and finds no violation.

.. image:: tile_corner.png

The picture shows the tile's bottom-left 3 by 3 pixels with the vdd strap, from the built GDS by
``make layout-png``.

Range ratio
-----------

The bright range is set by the gate capacitor XMcap, 23 um by 2.08 um in five fingers of 4.6 um,
which was centred on the tall pixel drawn before (4.030 at tt). On the square pixel the ratio is
about 1 % lower, and the capacitor was not re-centred: every corner stays inside 3.8 to 4.2, the
nearest being fs_hot, 1.8 % above the lower limit. The schematic carries no wiring on the node and
reads high: on it the same bench gave 4.344 at tt (40.2 fF and 174.5 fF, ``signoff sim
signoff/pixel.toml ratio --corner tt --schematic``, tall pixel's session).

.. list-table::
   :header-rows: 1

   * - Corner
     - Ratio
     - Low node (fF)
     - Bright node (fF)
   * - tt
     - 3.992
     - 51.2
     - 204.4
   * - ss_cold
     - 4.008
     - 52.3
     - 209.7
   * - ff_hot
     - 3.963
     - 50.4
     - 199.8
   * - sf_cold
     - 4.013
     - 50.7
     - 203.5
   * - fs_hot
     - 3.870
     - 53.8
     - 208.2

Figures are from the extracted square pixel, bench ``ratio`` of ``signoff run
signoff/pixel.toml`` in the clean-clone CI run of 0e2c992.

Release step
------------

The release step is the node's level at the release against Vc. ``make release-step`` releases
two dark pixels on one bias line, one in each range, and carries the straight fall from 150 to
350 ns after the release back to the release, because the comparator's tail moves the node for
about 100 ns and that charge comes back. The model bench fits the step from its own ramps.

.. list-table::
   :header-rows: 1

   * - Corner
     - Low range (mV)
     - Bright range (mV)
     - Model bench, low and bright (mV)
   * - tt
     - +0.04
     - +0.02
     - +0.43, +0.29 (CI run of 0e2c992)
   * - ss_cold
     - -0.01
     - +0.00
     - +0.35, +0.25
   * - ff_hot
     - +0.15
     - +0.04
     - +0.53, +0.34
   * - sf_cold
     - +0.25
     - +0.09
     - +0.66, +0.33
   * - fs_hot
     - +0.12
     - -0.01
     - +0.39, +0.28

The first two columns are from ``make release-step`` on the extracted square pixel at 0e2c992's
drawing, the third from ``signoff sim signoff/nenpix.toml model --corner CORNER``. 10 ns after the
release the low-range node stands 0.38 to 0.68 mV above Vc, which is the tail's transient. On the
tall pixel the model bench read +1.70 mV at tt and +2.14 mV at ff_hot before the dummy switch was
lengthened (``doc/failures.rst``).

Magic gives the release-compensation dummy, whose source and drain are both on the node, the
node's whole Metal1 area as source junction area (0.59 um2 and 7.4 um against 0.05 um2 and
0.98 um on the schematic). The node's Metal1 is therefore kept small: the pair's gate contacts
cover 15% of the gate length, and pd runs on Metal2 and Metal4.
