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
     - ``rtl/gray_counter.sv``; the netlist check in the counter's flow bench is not built yet
       (listed in ``signoff/pending``).
   * - No row overwrites a stored code, so a memory that fails from the second frame on passes.
       Every bench ran one frame from ``st_int`` high, so the preset never fired and each bit was
       written once, in one direction.
     - serious
     - The column bench runs two frames with a real start pulse between them and exchanges the
       currents of the 0x55 and 0xAA pixels (and of the 0x33 and 0xCC pixels), so every bit is
       overwritten in both directions, and ``bit_errors`` counts both frames.
     - ``readout`` and ``conversion`` at every corner.
