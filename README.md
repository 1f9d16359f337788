Nenpix
======

Nenpix is a digital pixel for an always-on vision sensor on IHP SG13G2. Each pixel turns its
photocurrent into a discharge time by pulse-width modulation with asynchronous self-reset, and
stores the 8-bit Gray code that stands on a global bus when its comparator trips. Four pixels share
eight bit lines and a column sense stage. A range pin adds integration capacitance, so one pixel
serves dim scenes (50 fF, 1.0 to 12 nA) and bright ones (200 fF, 4 to 50 nA).

```
              vc       vref    vbn                         gray[7:0] (global bus)
               |         |      |                               |
  pd --+-- sense_node ---+-- comparator --trip-- sr_latch --wr/wr_b-- 8 x memory_bit --bl[7:0]--+
       |   (reset, cmim,     (pair, mirror,     (NOR latch,            (static latch,           |
  photo-    range and park    gain stage,        write pulses,          read stack)             |
  diode     switches)         switched tail)     reset drive)               ^                   |
  (bench)       ^    ^              ^               |                       rs                  |
             rst_b  range           +------ en -----+                                           |
                                                                                                |
  column:  bias_ref (vbn from the bias current)     column_sense x 8 (precharge, keeper) <------+
  logic:   gray_counter.sv (clk, st_int -> gray[7:0], blank), co-simulated, -> kit buffers -> bus
```

Results
-------

All figures are from the schematic, simulated on the netlists in ``cells/`` as they stood with the
pixel's wire estimate (2 fF on the node, 5 fF on each write line), from the last whole CI run
(``.ci/run`` on a clean clone, which ends in ``signoff run signoff/nenpix.toml``) on this machine,
with the KLU solver; the Run column names the bench. Rows that are not met yet stand in
``signoff/pending`` with their best figure. The CI run before it, with
the default sparse solver and the column's first currents, gave the same row figures to the digits
printed here at every corner that it finished; it did not finish the column and transfer benches at
ss_cold (``doc/failures.rst``). The drawn pixel has since replaced the wire estimate, and these runs
were not repeated; the drawn pixel's own figures are in ``doc/layout.rst``.

| Row | Limit | Figure (schematic) | Corners | Run | State |
|---|---|---|---|---|---|
| readout | 0 bit errors | 0 | tt, ss_cold, ff_hot, sf_cold, fs_hot | ``column`` | met |
| conversion | 0 faults | 0 | tt, ss_cold, ff_hot, sf_cold, fs_hot | ``column`` | met |
| gain_tt | at most 5 % | 0.97 % | tt | ``transfer`` | met |
| power | at most 1.5 uA | 0.618 uA (pixel 0.413, bus share 0.205) | tt | ``power`` | met |
| transfer | at most 2.5 LSB | 0.505 LSB worst (ff_hot); 0.382 at tt | all five | ``transfer`` | met |
| range_ratio | 3.8 to 4.2 | 3.770 at fs_hot; 3.853 to 3.929 elsewhere, 3.929 at tt | all five | ``transfer`` | missed at fs_hot, pending |
| dark_code_low | at most 229 | 226 worst (ff_hot); 225 at tt | all five | ``transfer`` | met |
| dark_code_bright | at most 229 | 226 worst (ss_cold, fs_hot); 225 at tt | all five | ``transfer`` | met |
| gain_fpn | sigma/mean at most 0.01 | 0.0061 (30 samples) | tt | ``fpn`` | met |
| trip_offset | sigma at most 3 mV | 2.17 mV (50 samples) | tt | ``offset`` | met |
| tail_headroom | at least 0 mV | 173.5 mV worst (ss_cold); 181.8 at tt | all five at 1.08 V, -20 C | ``tail`` | met |
| node_leakage (stretch) | at most 5 pA | 13.8 pA at 1.08 V, 3.2 pA at 1.32 V | ff_hot | ``leakage`` | missed, stretch (gates nothing) |
| model_agreement | at most 1 LSB | none | tt | not built | pending |
| counter_bench, counter_reset | 0 | none | tt | not built | pending |
| flow_routing, flow_setup, flow_hold | 0, at least 0 ns | none | tt | not built | pending |

In the column at tt the four pixels store Gray 0x55, 0xAA, 0x33 and 0xCC (codes 102, 204, 34, 136)
in the first frame and the exchanged codes in the second, and all 64 bits read back right.

Commands
--------

The whole column at typical (four pixels, two frames, four reads per frame):

    make sim

The drawn pixel: Magic writes every drawn block to ``build/layout/`` (``make layout``), the
coupling from the sense node to the column lines is read from the extracted pixel (``make
coupling``), and ``make layout-png`` redraws ``doc/pixel_layout.png``:

    make layout coupling layout-png

Every test, as CI runs it (Python tests, the open items, then ``signoff run`` on each
configuration in ``signoff/``):

    make test

``.ci/run`` installs what the project imports, builds the counter from source, lints it and calls
``make test``.

Sign-off
--------

The project needs the sign-off command ``signoff``, which is installed on the machine and is not
part of this repository. ``signoff/nenpix.toml`` includes the locked limits
``signoff/nenpix.limits.toml`` and lists the blocks and benches. Only a last line of
``SIGNOFF PASS`` is signed off. ``SIGNOFF OPEN`` means that everything that failed is listed in
``signoff/pending``.

Blocks
------

Every block is a hand-written SPICE subcircuit of sg13_lv devices in ``cells/``, with the reasons
for its sizes beside the devices. Supplies are ``vdd`` and ``vss``.

| Block | Ports besides vdd, vss | Contents |
|---|---|---|
| sense_node | node, vc, rst_b, range, range_b | pmos reset switch (gate at vdd when off), cmim, pmos range switch, pmos park switch, added cmim and depletion nmos gate for the bright range |
| comparator | inp, inm, vbn, en, trip | nmos pair, pmos mirror, matched pmos gain stage, buffer, tail and sink switched in their source by en |
| sr_latch | trip, st_int, q, en, rst_b, wr, wr_b | NOR latch, write pulses on the rising edges of st_int and q, delayed en and reset drive |
| memory_bit | d, wr, wr_b, rs, bl | latch with clocked feedback, two-nmos read stack |
| pixel | pd, vc, vref, vbn, st_int, range, g0..g7, rs, bl0..bl7 | the blocks above, eight memory bits |
| bias_ref | ibias, vbn | tail replica diode and filter |
| column_sense | bl, pre_b, sense, dout | precharge, half keeper, sense inverter, output latch |

The four-pixel column (``benches/column.spice``) is a level above and is included by the decks,
with the bus and bit-line wire estimates and their coupling. The Gray counter
(``rtl/gray_counter.sv``) keeps its state in Gray-coded registers and runs inside ngspice through
``d_cosim`` as a Verilator model (``benches/gray_bus.spice``), driving the bus through kit
``sg13g2_buf_4`` cells. The plan names Icarus for the co-simulation; its ``d_cosim`` shim voided runs
with time-reversal errors under the tight charge tolerance (``doc/failures.rst``), so the counter is
co-simulated through Verilator, built from source by ``make build``, and Icarus lints it.

Operation
---------

A frame is 256 counts of the 10 MHz clock followed by 64 counts of blanking (32.0 us). While
``st_int`` is high every latch is reset, every node is held at Vc and the comparator bias is on.
The rising edge of ``st_int`` writes Gray(255) into every memory, and the counter puts Gray(0) on
the bus before integration starts. When the node crosses Vref the latch sets, the write pulse
copies the bus into the memory, and about 5 ns later the comparator bias is cut and the node is
reset to Vc. Readout happens in blanking: precharge 40 ns, evaluate 40 ns, sense at 80 ns.

Benches
-------

| Bench | Circuit | Figures | CPU at tt |
|---|---|---|---|
| column | ``benches/column_bench.spice``: four pixels, bias_ref, eight column_sense, counter through kit buffers, two frames with exchanged currents, four reads a frame | ``bit_errors``, ``conversion_faults`` | 28.6 min |
| transfer | ``benches/transfer.spice``: fourteen pixels, bus held still, codes from trip times, dark-end pixels at 55 and 220 fF after a 5 us sizing run; post ``fit.py transfer`` | ``fit_error_lsb``, ``range_ratio``, ``dark_code_low``, ``dark_code_bright``, ``gain_error_pct`` | 6.9 min |
| fpn | ``benches/fpn.spice``: one pixel, six low-range currents in six frames, 30 mismatch samples; post ``fit.py fpn`` | ``gain`` | 2.3 min for 30 samples |
| offset | ``benches/offset.spice``: comparator with its latch, DC sweep of the input, 50 mismatch samples | ``trip_offset_mv`` | 26 s for 50 samples |
| tail | ``benches/tail.spice``: comparator tail operating point during a slow input ramp | ``tail_margin_mv`` | 3 s |
| power | ``benches/power.spice``: one pixel at 1.0 nA in the low range and the bus buffers over one frame | ``supply_current_ua`` | 3.1 min |
| leakage | ``benches/leakage.spice``: node drift with the switches off at 0.67 V, at 1.08 V and 1.32 V | ``node_leakage_pa`` | 8 s for both supplies |

Times are the wall time of one ``signoff sim`` run at tt on this machine with five to seven other
runs in parallel; each ngspice run uses one thread. A whole CI run on a clean clone took 33 to 39
minutes on 8 cores. Its ngspice runs add up to 222 minutes (column 158 over five corners, transfer
45, fpn 15), so a 2-core machine would need about 1.5 to 2 hours, close to CI's 2-hour limit: the
column bench has to be made cheaper before benches are added.

Simulator settings
------------------

Every deck runs with ``method=gear reltol=1e-4 chgtol=1e-16 klu``. With ngspice's default charge
tolerance (1e-14 C, more than the charge on most nodes here) the step control walked over the
pixel's trips and write pulses, and about one mismatch run in five stopped with "timestep too
small". With 1e-16 C none of 30 did. At ss_cold the default sparse solver reordered its matrix at
nearly every step, so the transfer bench did not finish in 40 minutes and the column bench stopped
with "timestep too small"; with the KLU solver both finish. The notes in ``doc/failures.rst`` give
the runs.

Recorded runs outside CI
------------------------

These benches are run by ``make`` (configuration ``benches/extra.toml``, which includes the
sign-off configuration for its cells and simulator options) and are not part of CI. Figures are from
the schematic. The input-charge, sense-corner and unit runs were made with the default sparse solver,
before ``klu`` was set; ``unit_latch`` was rerun at tt with ``klu`` and again reads 0 errors.

| Run | Corner | Result |
|---|---|---|
| ``make input-charge`` | tt, ss_cold, ff_hot | comparator input charge over 1.0 to 0.6 V: 16.1, 16.4, 16.4 fF; bright-range gate capacitor over it: 2.95, 2.88, 2.98 |
| ``make sense-corners`` | tt, ss_cold, ff_hot | low-range node 47.6, 49.9, 45.6 fF; bright 190.8, 200.6, 181.0 fF; ratio 4.01, 4.02, 3.97; release step 4.4, 3.1, 5.6 mV (low range) |
| ``make units`` | all five | latch, memory and readout decks pass (0 errors) at all five corners with the first latch; after the delayed ``en`` and reset drive, unit_latch and unit_memory were rerun at tt only and pass |
| ``make overrange`` | all five | second frame, memories started at 0x00 and mid-rail: the 0.3 nA pixels read Gray 0x80 (code 255) from both start states; the 1.2 uA pixels read Gray 0x01 (code 1), not 0, at every corner (listed in ``signoff/pending``, cause in ``doc/failures.rst``); sparse solver at tt and sf_cold, KLU at the other three |

Documents
---------

- ``doc/design_review.rst``: faults found in the plan, their fixes and what covers them.
- ``doc/failures.rst``: design failures met on the way, with cause and fix.
- ``doc/layout.rst``: the drawn pixel, its matching arrangement, the sense node's shielding and
  the range ratio of the extracted pixel.
- ``signoff/pending``: every row not met yet and every part not built yet, with its reason.

Packages
--------

The project imports numpy and pytest from PyPI (``requirements.txt``). Every other tool
(ngspice 45, Verilator, Icarus, the IHP SG13G2 kit and ``signoff``) is the machine's own.
