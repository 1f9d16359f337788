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

All figures are from the schematic (no block is drawn yet), from ``signoff sim`` runs of the bench
named, on the schematic netlists in ``cells/``. Rows that are not met yet stand in
``signoff/pending`` with their best figure.

RESULTS_TABLE

Commands
--------

The whole column at typical (four pixels, two frames, four reads per frame):

    make sim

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
| pixel | pd, vc, vref, vbn, st_int, range, g0..g7, rs, bl0..bl7 | the blocks above, eight memory bits, wire estimate |
| bias_ref | ibias, vbn | tail replica diode and filter |
| column_sense | bl, pre_b, sense, dout | precharge, half keeper, sense inverter, output latch |

The four-pixel column (``benches/column.spice``) is a level above and is included by the decks,
with the bus and bit-line wire estimates and their coupling. The Gray counter
(``rtl/gray_counter.sv``) keeps its state in Gray-coded registers and runs inside ngspice through
``d_cosim`` as a Verilator model (``benches/gray_bus.spice``), driving the bus through kit
``sg13g2_buf_4`` cells.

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
BENCH_TABLE

Simulator settings
------------------

Every deck runs with ``method=gear reltol=1e-4 chgtol=1e-16``. With ngspice's default charge
tolerance (1e-14 C, more than the charge on most nodes here) the step control walked over the
pixel's trips and write pulses, and about one mismatch run in five stopped with "timestep too
small". With 1e-16 C none of 30 did. The notes in ``doc/failures.rst`` give the runs.

Recorded runs outside CI
------------------------

RECORDED_TABLE

Documents
---------

- ``doc/design_review.rst``: faults found in the plan, their fixes and what covers them.
- ``doc/failures.rst``: design failures met on the way, with cause and fix.
- ``signoff/pending``: every row not met yet and every part not built yet, with its reason.

Packages
--------

The project imports numpy and pytest from PyPI (``requirements.txt``). Every other tool
(ngspice 45, Verilator, Icarus, the IHP SG13G2 kit and ``signoff``) is the machine's own.
