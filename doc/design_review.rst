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
     - The column runs as one-frame decks side by side, each started from ``.ic`` states and a
       real start pulse, with the start states chosen so that every bit of every pixel is written
       both ways over the decks. One pixel of one deck never trips and must read Gray(255).
     - ``readout`` and ``conversion`` at every corner, on the extracted pixel.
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
