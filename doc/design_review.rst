Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it and saw only the
requirements and the plan. They worked concrete cases through it by hand and reported only faults
they could show. A second reading of the plan added the case at the end of the table. Each fix
below is in the design or the benches, and the last column names what covers it.

.. list-table::
   :header-rows: 1
   :widths: 24 8 34 34

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - Range ratio at ff with cap bcs: only part of the 50 fF low-range node is cmim, so the bank
       of a cmim-only bright range gives 3.79.
     - serious
     - The added capacitance copies the low-range make-up: cmim for three low-range cmims plus the
       photodiode's 30 fF, and an nmos gate held in depletion for three comparator input charges.
     - ``range_ratio`` at every corner; ``make sense-corners``.
   * - The comparator's input charge conflicts with offset and headroom.
     - serious
     - The pair is sized for headroom (W/L 20, weak inversion) and its input is budgeted as charge
       over the whole 1.0 to 0.6 V swing. The mirror load is wide, so the pair never goes linear
       near Vc at 1.08 V and the charge holds within 2% from ss_cold to ff_hot.
     - ``tail_headroom`` at every corner; ``make input-charge``.
   * - Floating bit lines couple into their neighbours when a read discharges the lines beside
       them.
     - serious
     - Bit lines alternate with quiet Gray bus lines, each column sense stage has a weak keeper,
       and the schematic wire estimate carries bit-line to bit-line coupling.
     - ``readout`` at every corner, with the codes 0x55 and 0xAA.
   * - A pixel whose latch had not tripped in the previous frame, or any pixel after power-up,
       keeps a stale or mid-rail memory, because no edge of q fires the write.
     - serious
     - The write pulse also fires on the rising edge of ``st_int`` while the bus holds Gray(255).
     - ``make overrange`` (memories started at 0x00 and mid-rail); the second frame of ``column``.
   * - The dark-code rows were never judged at capacitance 10% high, because the cap corner moves
       only the cmim.
     - serious
     - The transfer bench has two dark-end pixels raised to exactly 55 fF and 220 fF by a bench
       capacitor, sized from the node capacitance measured at the same corner in a short first
       run.
     - ``dark_code_low``, ``dark_code_bright`` at every corner.
   * - The worst leakage point (fast, 85 C, 1.08 V) was never simulated, and a floating added
       capacitance hid the range switch's leakage.
     - serious (stretch row), minor (binding rows)
     - The leakage row runs at ff_hot at 1.08 V and 1.32 V as a transient, and the added
       capacitance is parked at Vc in the low range.
     - ``node_leakage`` at both supplies.
   * - CI time on two cores was under-counted.
     - serious
     - CPU is budgeted as rows times corners times samples, the fpn bench holds the bus still, the
       transfer bench takes codes from trip times with the bus still, and every bench sets
       ``minutes``.
     - The timed CI run recorded in the README.
   * - A Gray bus decoded from a binary count glitches at 127 to 128.
     - minor
     - The counter keeps its state in Gray-coded registers and drives the bus from them through
       buffers only.
     - ``rtl/gray_counter.sv``; the routed netlist's check in ``counter_flow`` (``flow/drivers.py``,
       with its tests), which finds every ``gray`` port driven by a flip-flop through one buffer
       (listed in ``signoff/pending``).
   * - No row overwrites a stored code, so a memory that fails from the second frame on passes.
       Every bench ran one frame from ``st_int`` high, so the preset never fired and each bit was
       written once, in one direction.
     - serious
     - The column bench runs two frames with a real start pulse between them and exchanges the
       currents of the 0x55 and 0xAA pixels (and of the 0x33 and 0xCC pixels), so every bit is
       overwritten in both directions, and ``bit_errors`` counts both frames.
     - ``readout`` and ``conversion`` at every corner.

Second review
-------------

A second reading covered the landed first column, the corners and the drawn pixel, the model and
the counter's flow. It was done by reading and arithmetic, in the same way. Each case below is
fixed in the design or the benches, and the last column names the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 24 8 34 34

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - One frame cannot write every bit both ways. The preset writes Gray(255) and the trip then
       writes the code, so a bit that is 0 in both is never written from 0 to 1, and a preset that
       never fires still reads back right whenever every pixel trips.
     - serious
     - The column runs one frame from ``.ic`` states and a real start pulse. Two pixels start
       with the code that they write at typical (0x55 and 0x2A), so the preset and the trip write
       every bit of the column from 1 to 0 and back (bit 7 from 0 to 1 and back). A third pixel
       never trips and starts as at power-up, so its read shows the preset on every bit. (The
       first fix ran two one-frame decks side by side, at twice the CPU.)
     - ``readout`` and ``conversion`` at every corner, on the extracted pixel;
       ``tests/test_column_check.py`` checks the start states.
   * - The CI time does not add up once the drawn pixel, the model and the flow are in.
     - serious
     - No single simulation over about 10 minutes, the column split into one-frame decks, both
       configurations run side by side, the planted faults aimed at short benches at typical.
     - The timed clean-clone CI run and the CPU table in the README.
   * - The release step spends the dark-code margin and 1% of the range ratio.
     - serious
     - A dummy switch on the node takes back the reset switch's charge one inverter delay after it
       opens (within 0.5 mV at every corner), and the comparator pair was resized so its input
       charge follows the bright range's gate capacitor at fs_hot.
     - ``range_ratio`` and ``dark_code_low`` at every corner on the extracted pixel; ``make
       crossings``; ``make sense-corners``.
   * - The added cmim is about 4.5 low-range cmims, so a unit shared by both must be at most half
       of the low-range cmim.
     - minor
     - The low range has two units and the bright range nine more, each its own instance of one
       cmim size.
     - LVS of ``sense_node`` and ``pixel`` in ``signoff/pixel.toml``.
   * - The transfer bench holds the bus still, so coupling from a bus line to the sense node in
       the drawn pixel would go unseen (0.1 fF is 2.4 mV, about 1.2 codes at 1 nA).
     - minor
     - The node is kept short and shielded, and the coupling to every bus and bit line is reported
       from the extracted netlist against 0.02 fF.
     - ``make coupling`` (``layout/coupling.py``, with its tests).
   * - The ratio deck's arithmetic is measurement code.
     - minor
     - ``benches/fit.py ratio`` computes it, with known-answer, order and bad-input tests.
     - ``tests/test_fit.py``.
   * - The model's 1 LSB is 0.25 fF of node capacitance at 1 nA, so parameters taken from the
       schematic leaf cells miss the extracted node's wiring (1 fF is 4 codes).
     - serious
     - The parameters that set the code (capacitance, release time and step, leakage of each range
       and the comparator delay against slope) are measured on the extracted pixel in the model
       bench's own ramp deck, at currents other than the sweep's. Leaf-cell runs give only the
       offset, the input charge and the noise estimate.
     - ``model_agreement`` at tt on the extracted pixel; ``tests/test_model.py``.
   * - The model's offset has no spread through the typical header, so its predicted gain spread
       would keep only kTC and the cmim mismatch.
     - serious
     - The model bench runs its own 30 comparators in one DC sweep with the kit's mismatch
       sections and a fixed seed, and takes the offset sigma from them. The systematic offset
       comes from one comparator on the typical header.
     - The predicted gain spread beside the ``fpn`` bench's figure in the README and the datasheet.
   * - The flow's slack script is measurement code.
     - minor
     - ``flow/figures.py`` reads the route count and each corner's slack and picks the worse, with
       known-report, order and bad-report tests; ``flow/drivers.py`` checks the ``gray`` drivers.
     - ``tests/test_flow.py``.

Third review
------------

A third reading covered the plan's 16 by 16 tile with row and column select, with the tile's,
the column sense's and the bias's locked rows, against the drawn pixel. It was done by reading and
arithmetic. Rows marked "to be built" name what will cover the case once the tile's blocks exist.

.. list-table::
   :header-rows: 1
   :widths: 24 8 34 34

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The tile is read only after a frame, and the frame's ``st_int`` writes Gray(255) into
       every memory, so codes set by ``.ic`` in a read bench are gone before the first row is
       read (64 bit errors with 0x55 and 0xAA on alternate rows).
     - serious
     - ``tile_control`` takes a read request (``read``) that runs the readout without ``st_int``,
       which also lets a frame be read again. The read bench starts from ``.ic`` with the latches
       set.
     - ``sequencer_bench`` (read requests, alone and back to back with frames); ``tile_readout``
       (to be built).
   * - The tile benches do not fit the CPU budget. A 16-pixel column has 3.3 times the devices
       of the four-pixel column, whose one-frame deck took 1191 to 1316 s, and the whole CI took
       about 350 CPU minutes against the 120 planned.
     - serious
     - The column is one deck a corner. Looser truncation and charge tolerances moved trip times
       or lost bits and were not adopted, and the trapezoidal rule, which saved a quarter of the
       time points, stopped the deck on other currents (``doc/failures.rst``). The tile's read
       bench is two short ``.ic`` decks and its frame bench runs at typical alone.
     - The CPU table and the timed clean-clone runs in the README; ``tile_read`` at most 5 CPU
       minutes a deck (to be built).
   * - A uniform field's trips add up on vref and vbn. Each trip returns about 5 fC of channel
       charge to vref, 1.3 pC over the tile, which a 1 kohm source turns into 3.9 mV (2 codes
       early), and each trip lifts the column's vbn.
     - serious
     - vref held to at most 50 ohm up to 20 MHz by on-tile decoupling, or the charge taken back
       by a dummy in the pixel; a stiffer vbn filter; a frame bench with vref and vc fed through
       16 times the tile's source impedance and a lone reference pixel.
     - ``uniform_field`` at typical (to be built).
   * - After an untripped bright frame, a 200 ns ``st_int`` does not restore Vc. Half a tile
       0.28 V low draws 7.2 pC from vc, which is still 5 to 20 mV low when ``st_int`` falls, so a
       4 nA pixel trips up to 5 codes early.
     - serious
     - ``tile_control`` drives ``st_int`` for 10 periods (1 us), started and ended on falling
       clock edges. The source impedance and decoupling of vc go in the datasheet, and the frame
       bench starts half its nodes 0.28 V low.
     - ``sequencer_bench`` (the length and edges of ``st_int`` in every frame); ``tile_frame`` and
       ``uniform_field`` at typical (to be built).
   * - ``st_int`` carries about 12.6 fF a pixel, 3.2 pF a tile, and its rising edge fires the
       preset write.
     - minor
     - One ``st_int`` driver a column, each giving an edge under 2 ns at the farthest pixel at
       ss_cold.
     - ``tile_frame`` (to be built).
   * - The plan named the bias row ``tail_current``, but the locked row is ``mirror_error``.
     - minor
     - The bias configuration prints ``mirror.mirror_error_pct``.
     - ``signoff/bias_ref.toml`` (to be built).
   * - A pitch of 32 um cannot hold the comparator, sense node and logic (1094 um2 as drawn).
     - minor
     - The square pixel aims at 40 um, with the logic stacked on the sense node beside the
       comparator.
     - ``pixel_width`` and ``pixel_height`` in ``signoff/tile.toml``: 39.85 um each.

Fourth review
-------------

A fourth reading covered the planned HDR mode by clock modulation, by arithmetic and a short fit
script. Its cases on leakage, spans and CPU belong to that mode and will be listed here with it.
One case bears on every deck that converts today.

.. list-table::
   :header-rows: 1
   :widths: 24 8 34 34

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - A trip check with a fixed window of a few nanoseconds fails every dim pixel of a slow
       ramp. The comparator runs open loop until q rises, so ``trip`` takes 2 to 11 ns from a
       quarter of vdd to the latch's threshold at 1 nA and 61 to 437 ns at 24.5 pA, while a
       window of microseconds would no longer catch a latch left in a rejected step's state.
     - serious
     - q must cross half of vdd after ``trip`` crosses a quarter, never before and never without
       it, and at most 5 ns later or the time the node takes to fall 2 mV at its mean slope,
       whichever is longer.
     - ``benches/trip_check.py`` in every converting deck; ``tests/test_trip_check.py``.
