Nenpix pixel datasheet
======================

Nenpix is a digital pixel for an always-on vision sensor on IHP SG13G2. Its photocurrent
discharges a sense node from Vc, and the time the node takes to reach Vref is stored in the pixel
as the 8-bit Gray code that stands on a global bus when the comparator trips. The trip also holds
the node at Vc and cuts the comparator's bias, so a pixel draws bias only while it integrates
(pulse-width modulation with asynchronous self-reset). A range pin adds integration capacitance,
so one pixel serves dim scenes and bright ones. Eight static bits per pixel are read through
shared bit lines in the blanking interval.

Every figure below names the run that made it and says whether it comes from the extracted
layout, the schematic or the model. The rows' figures are from one clean-clone CI run, whose
commit and time are given in the README.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 14 10 56

   * - Pin
     - Direction
     - Function
   * - pd
     - analog
     - Sense node. The photodiode (current source and its 10 fF junction) connects here.
   * - vc
     - analog input
     - Reset level, 1.0 V.
   * - vref
     - analog input
     - Comparator threshold, 0.6 V.
   * - vbn
     - analog input
     - Tail bias from the column's ``bias_ref`` (500 nA in, 1 uA in each active tail).
   * - st_int
     - input
     - Start of integration. High for ten clock periods (1 us), started and ended on falling clock edges.
   * - range
     - input
     - Low selects the low range (50 fF), high the bright range (200 fF). Static within a frame.
   * - g0 .. g7
     - input
     - Global Gray bus from the counter, through kit buffers.
   * - rs
     - input
     - Row select for readout.
   * - bl0 .. bl7
     - output
     - Bit lines, precharged by ``column_sense``. A stored 1 discharges its line.
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - Supply
     - 1.08 to 1.32 V (1.2 V typical)
   * - Temperature
     - -20 to 85 C
   * - Vc, Vref
     - 1.0 V, 0.6 V
   * - Bias current into ``bias_ref``
     - 500 nA for a column
   * - Clock
     - 10 MHz
   * - Low range
     - 50 fF of node, 1.0 to 12 nA (codes about 200 to 17)
   * - Bright range
     - 200 fF of node, 4 to 50 nA (codes about 200 to 16)

Corners are tt (1.2 V, 27 C), ss_cold (1.08 V, -20 C, passives wcs), ff_hot (1.32 V, 85 C,
passives bcs), sf_cold (1.08 V, -20 C) and fs_hot (1.08 V, 85 C).

Timing
------

A frame is 256 counts of the 10 MHz clock followed by 64 counts of blanking, 32.0 us in all.

- ``st_int`` rises on a falling clock edge and lasts ten periods (1 us). Its rising edge writes
  Gray(255) into every memory, while the bus still holds it from blanking. The counter puts
  Gray(0) on the bus at the next rising edge.
- Integration starts when ``st_int`` falls. The bus advances at every rising edge, so a pixel whose
  comparator trips between rising edges k and k+1 after the start stores Gray(k), which rounds
  the trip time to the nearest count. A pixel that never trips keeps Gray(255).
- The trip's write pulse lasts 3.5 to 7.1 ns and the start's 7.6 to 9.8 ns (``unit_latch``,
  schematic latch, at the corners). About 5 ns after the write the bias is cut and the node is
  reset to Vc.
- Readout is in blanking, 100 ns a pixel: precharge 40 ns, evaluate 40 ns, sense at 80 ns.

Transfer function
-----------------

The code follows

    code = round((t_rel + C (Vc + v_step - Vref + v_os) / (I + I_leak) + t_d(s)) / T_clk)

where ``s = (I + I_leak) / C`` is the node's slope at the trip and ``t_d`` falls with the log of
the slope. The model (``model/nenpix_model.py``) measures each term in its own bench at the corner
it runs. At tt (the model bench of the CI run of 0e2c992, extracted square pixel and leaf
comparator) the terms are:

.. list-table::
   :header-rows: 1

   * - Term
     - Low range
     - Bright range
     - Source
   * - Node capacitance C over the swing
     - 51.05 fF
     - 202.55 fF
     - extracted pixel, three lit pixels a range
   * - Release time t_rel after the fall of st_int
     - 0.9 ns
     - -73.9 ns (range switch lag of 75 ns)
     - extracted pixel
   * - Release step v_step
     - +0.43 mV
     - +0.29 mV
     - extracted pixel, dark pixel
   * - Leakage I_leak, mean over the swing (at Vc)
     - 8.0 pA (11.3 pA)
     - 5.0 pA (19.5 pA)
     - extracted pixel
   * - Comparator input charge, part of C
     - 6.55 fC (16.4 fF over 0.4 V)
     - same
     - schematic comparator
   * - Systematic offset v_os
     - -0.075 mV
     - same
     - schematic comparator
   * - Delay t_d at 100 mV/us, and its fall per decade of slope
     - 150.5 ns, 127.3 ns
     - same
     - extracted pixel, six slopes

The model and the transistors give codes within 1 LSB of each other at every current of the
transfer sweep at tt (``model_agreement``: 1 LSB, at its limit; it was 0 LSB on the tall pixel).
The range ratio of the model's gains is 3.966. The figures from here to the end of this section,
and the plot, are from ``make records`` and ``make datasheet`` on the tall pixel drawn before, and
were not run again on the square one. Over the whole span of each range at one-code resolution
the model's codes stay within 0.57 LSB (low) and 0.41 LSB (bright) of their own fit a/I + b, and
every code is 0.97 to 1.01 LSB wide. The plot below is made by ``make datasheet`` from its own run
of the model bench at tt (``build/signoff/datasheet_model``): the extracted pixel's codes over the
sweep, their fit and the model's curve.

.. image:: transfer.png

Gain spread and noise
---------------------

The gain spread is set by the comparator's trip offset, which moves the swing. At tt the model
predicts a sigma/mean of the low-range gain of 0.59 % (offset 0.585 %, from 30 of its own
fixed-seed mismatch samples of the schematic comparator, sigma 2.35 mV; cmim mismatch 0.089 %,
from the kit's cmim mismatch figure). Over 1,000 model pixels drawn with those two spreads
(``make records``, fixed seed, tall pixel) the fitted gain's sigma/mean is 0.58 %. The ``fpn``
bench measures 0.73 % on the extracted square pixel with 30 mismatch samples (0.65 % on the tall
pixel), from the kit's mismatch models of every device, so the model's two terms account for
about two thirds of the variance.

Temporal noise is not in that figure, because ngspice's devices are silent in transient. Per
conversion, kTC on the node is 285 uV in the low range and 143 uV in the bright range, and the
comparator's input noise is estimated at 129 uV from a ``.noise`` run of its first stage at the
trip point, integrated from 1 kHz to 10 GHz and referred back through its gain of 40. The noise
figure is an estimate. Together they move one conversion by 0.078 % in the low range.

.. image:: gain_spread.png

The histogram is the gain of the 1,000 model pixels of ``make records``, with the ``fpn`` bench's
figure from the run that ``make datasheet`` makes beside it.

One conversion
--------------

A conversion at 8 nA in the low range, from the ramp deck of the model bench that ``make
datasheet`` runs (extracted pixel, tt). The write pulse lasts 6.3 ns, and the node is within
10 mV of Vc 15 ns after the trip.

.. image:: conversion.png

Power, area and pitch
---------------------

- Supply current per pixel at 1.0 nA in the low range, averaged over a frame with blanking, is
  1.056 uA at tt (``power``, extracted pixel, CI run of 0e2c992): the pixel's own 0.773 uA,
  0.251 uA of bus buffers charged to the one pixel of the bench, and 0.031 uA, a sixteenth of the
  column's 500 nA bias branch. The comparator's 1 uA tail is on only while the pixel integrates.
- The drawn pixel is square, 39.85 um on a side (1588 um2), by signoff's pitch rows in
  ``tile.toml``. Pixels abut in both directions: the column lines, vbn, st_int, range, vc and vref
  run through it on Metal4, and rs, vdd and vss on Metal5.
- The 16 by 16 array is 637.6 um on a side, with the rows' vdd joined by a strap just outside its
  left edge.

.. image:: pixel_layout.png

.. image:: tile_corner.png

The layout pictures, the pixel and the tile's bottom-left corner, are drawn from the built GDS by
``make layout-png``.

Rows
----

.. include:: datasheet_rows.rst
