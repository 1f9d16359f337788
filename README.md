Nenpix
======

Nenpix is a digital pixel for an always-on vision sensor on IHP SG13G2. Each pixel turns its
photocurrent into a discharge time by pulse-width modulation with asynchronous self-reset, and
stores the 8-bit Gray code that stands on a global bus when its comparator trips. Pixels in a column
share eight bit lines and a column sense stage. A range pin adds integration capacitance, so one
pixel serves dim scenes (50 fF, 1.0 to 12 nA) and bright ones (200 fF, 4 to 50 nA). The pixel is
drawn in Magic from the kit's device generators, square at 39.85 um, with every line that a row or
a column shares running straight through it, and every bench simulates its extracted layout. The
16 by 16 array of the pixel is drawn by abutment (``layout/tile.tcl``). The tile control
(``rtl/tile_control.sv``) runs frames and reads of the tile around the Gray counter, with row and
column select; the column periphery, the row drivers and the tile's own benches are not built yet
(``signoff/pending``).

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
  logic:   tile_control.sv: gray_counter (clk, st_int -> gray[7:0], blank), frame and read
           sequencer, row and column decoders (rs[15:0], pre_b, sense, col_sel[15:0], valid)
```

Results
-------

Every row figure below is from the whole CI run on a clean clone of commit 0e2c992 on eight cores
(``.ci/run``, ``CI=true``, empty HOME), which ends in ``signoff run`` on ``signoff/nenpix.toml``,
``signoff/pixel.toml`` and ``signoff/tile.toml``. Later commits change documents, the release
step deck (outside CI), the layout of the coupling check's tests (every test passed after it) and
the ``ratio`` deck's step, held to 10 ns after it stopped at a crossing; ``signoff run
signoff/pixel.toml`` after that change gave SIGNOFF PASS with every ratio within 0.0002 of the
figures below. A second clean-clone run, of faa7730 with those changes, was green with the same
three verdicts and the same figure for every row.
``pixel.toml`` gave SIGNOFF PASS. ``nenpix.toml`` gave SIGNOFF OPEN, with every row met but the
three tile rows whose benches are not built (``tile_readout``, ``tile_frame``, ``uniform_field``,
listed in ``signoff/pending``), and its four planted faults caught. ``tile.toml`` gave SIGNOFF
OPEN: DRC, LVS and extraction of the 256 pixels, both pitch rows (39.85 um, at most 40) and its
planted fault pass, and the one open item is signoff's demand for a row measured by a bench, which
the tile's locked limits do not hold (``signoff/pending``, a ``tool:`` row). The pixel in every
bench of the models configuration is the extracted square pixel (Magic, capacitance only); the
comparator leaf cell of ``offset`` and ``tail`` is the schematic.

Every deck that converts proves its trips: each latch must set after its comparator's ``trip``
output passes a quarter of vdd, within 5 ns or the time its node takes to fall 2 mV, or the run
fails (``benches/trip_check.py``, ``doc/design_notes.rst``). In the run above every latch set 0.5
to 1.4 ns after its comparator. The transfer decks and the model's ramp deck run with
``trtol=1`` and the column decks with gear integration, the settings under which no latch set
early and no deck stopped over the seeded sweeps of ``doc/recorded_runs.rst``.

| Row | Limit | Figure | Corners | Run | State |
|---|---|---|---|---|---|
| readout | 0 bit errors | 0 | all five | ``column`` (extracted) | met |
| conversion | 0 faults | 0 | all five | ``column`` (extracted) | met |
| transfer | at most 2.5 LSB | 0.708 worst (ff_hot); 0.632 at tt | all five | ``transfer`` (extracted) | met |
| range_ratio | 3.8 to 4.2 | 3.889 (fs_hot) to 4.018 (sf_cold); 3.999 at tt | all five | ``transfer`` (extracted) | met |
| dark_code_low | at most 229 | 221 worst (tt, ss_cold, sf_cold) | all five | ``transfer`` (extracted) | met |
| dark_code_bright | at most 229 | 226 worst (ss_cold, fs_hot); 225 at tt | all five | ``transfer`` (extracted) | met |
| gain_tt | at most 5 % | 1.97 % | tt | ``transfer`` (extracted) | met |
| gain_fpn | sigma/mean at most 0.01 | 0.0073 (30 samples) | tt | ``fpn`` (extracted pixel, mismatch from the kit's models) | met |
| trip_offset | sigma at most 3 mV | 2.54 mV (50 samples) | tt | ``offset`` (schematic comparator) | met |
| tail_headroom | at least 0 mV | 120.9 mV worst (ss_cold); 165.9 at ff_hot | all five at 1.08 V, -20 C | ``tail`` (schematic comparator) | met |
| power | at most 1.5 uA | 1.056 uA | tt | ``power`` (extracted) | met |
| model_agreement | at most 1 LSB | 1 LSB over the twelve currents | tt | ``model`` (model against the extracted pixel) | met |
| counter_bench | 0 failures | 0 | none (RTL) | ``counter`` (Icarus) | met |
| counter_reset | 0 unknown outputs | 0 | none (RTL) | ``counter`` (Icarus) | met |
| sequencer_bench | 0 failures | 0 | none (RTL) | ``sequencer`` (Icarus) | met |
| sequencer_reset | 0 unknown outputs | 0 | none (RTL) | ``sequencer`` (Icarus) | met |
| flow_routing | 0 violations | 0 | slow and fast Liberty | ``counter_flow`` (tile control, stock flow, routed) | met |
| flow_setup | at least 0 ns | 7.917 ns (slow) | slow and fast Liberty, 5 % derate | ``counter_flow`` | met |
| flow_hold | at least 0 ns | 0.166 ns (fast) | slow and fast Liberty, 5 % derate | ``counter_flow`` | met |
| tile_readout | 0 bit errors | none | all five | ``tile_read``, not built | open (``signoff/pending``) |
| tile_frame | 0 bit errors | none | tt | ``tile_frame``, not built | open (``signoff/pending``) |
| uniform_field | at most 1 LSB | none | tt | ``tile_frame``, not built | open (``signoff/pending``) |
| pixel_width, pixel_height (``tile.toml``) | at most 40 um | 39.85 um each | none (layout) | ``tile.toml`` (drawn pixel) | met |
| node_leakage (stretch) | at most 5 pA | 28.3 pA at 1.08 V, 31.5 pA at 1.32 V (node 10 mV below Vc) | ff_hot | ``leakage`` (extracted) | missed, stretch (gates nothing) |

At typical the column writes exactly Gray 0x55, 0x2A and 0xAA and reads them back, and its dark
pixel reads the preset, Gray(255). The power figure is the pixel's own 0.773 uA, the bus buffers'
0.251 uA charged to the one pixel of the bench, and a sixteenth of the column's 500 nA bias
branch, 0.031 uA. The range ratio of the pixel alone (``signoff/pixel.toml``, bench ``ratio``,
extracted) is 3.870 (fs_hot) to 4.013 (sf_cold), 3.992 at tt, and the drawn pixel passes DRC (zero
errors) and LVS in the same run. The square pixel moved the ratio down by about 1 %, and the bright
range's gate capacitor was not re-centred, so fs_hot keeps 1.8 % above the limit. The six planted
faults are caught in the same runs (``doc/design_notes.rst``). The model's terms and its
predicted gain spread are in the datasheet (``doc/datasheet.rst``).

The release step, the node's level at the release against Vc, is +0.04 mV in the low range and
+0.02 mV in the bright one at tt on the extracted square pixel (``make release-step``, every corner
in ``doc/layout.rst``). The coupling from pd to every line that moves in a frame or a read, its
own and its eight neighbours', is at most 0.0183 fF (vbn) from a 3 by 3 extraction (``make
coupling``). The kit's antenna deck, which signoff does not run, finds no violation in the tile
(``make antenna``, 0 violations of 31 rules, about 8 s); before the range gates were given a Metal5
jump it found 3072 (``doc/failures.rst``).

``make crossings`` was run on the square pixel at the six crossings (``doc/recorded_runs.rst``):
range ratio 3.940 to 4.105 in the transfer bench and 3.927 to 4.070 in the pixel's own, dark codes
at most 221 (low) and 227 (bright), fit error at most 0.77 LSB, and the leaf-cell decks with 0
errors. The ``ratio`` deck stopped at ss, -20 C, 1.08 V with passives bcs at its 50 ns step and
ran through at 10 ns, which it now uses. ``make overrange`` reads as on the tall pixel, the
listed miss of ``signoff/pending``.

Commands
--------

The whole column at typical (four pixels, one frame, four reads):

    make sim

Every test, as CI runs it (Python tests, the open items, then ``signoff run`` on each
configuration in ``signoff/``, side by side):

    make test

``.ci/run`` installs what the project imports, builds the counter, the drawn pixel and the tile from source
(``make build``), lints the counter and the tile control and calls ``make test``. ``make test``
prints the log of a configuration that failed last, so its last line is the verdict of a failed
configuration whenever there is one. Other targets:

| Target | What it does |
|---|---|
| ``make counter``, ``make sequencer`` | the self-checking benches and reset tests of the counter and of the tile control, in Icarus |
| ``make flow`` | the tile control through the stock OpenROAD flow, into ``build/flow`` |
| ``make records`` | one model run at tt, then the transfer curve at one-code resolution and the gain spread over 1,000 model pixels (``model/records.py``) |
| ``make datasheet`` | ``make records``, an ``fpn`` run and the datasheet's plots (``doc/plots.py``) |
| ``make datasheet-table`` | the datasheet's table of rows, from the last ``signoff run`` of both configurations |
| ``make layout``, ``make layout-png`` | the GDS of the pixel, its blocks and the tile, and ``doc/pixel_layout.png`` and ``doc/tile_corner.png`` |
| ``make coupling``, ``make antenna`` | pd of the centre pixel of a 3 by 3 block against every through-line, and the kit's antenna deck on the tile; each fails on a miss |
| ``make release-step`` | the release step of the extracted pixel in both ranges at the five corners |
| ``make crossings``, ``make overrange``, ``make units`` | the recorded runs outside CI (``doc/recorded_runs.rst``) |
| ``make column-sweep``, ``make transfer-sweep`` | the column deck over twelve seeded sets of currents and start states, and the transfer decks with seeded currents at the slow cold corners, each with the trip check (``JOBS=N`` runs N at once) |

Sign-off
--------

The project needs the sign-off command ``signoff``, which is installed on the machine and is not
part of this repository. ``signoff/nenpix.toml`` (kind models) includes the locked limits
``signoff/nenpix.limits.toml`` and holds every row of the specification on the column, its benches
and the logic. ``signoff/pixel.toml`` (kind analog) includes ``signoff/pixel.limits.toml`` and holds
the drawn blocks' DRC, LVS and extraction and the range ratio of the pixel alone.
``signoff/tile.toml`` (kind analog) includes ``signoff/tile.limits.toml`` and holds the 16 by 16
array's DRC, LVS and extraction and the two pitch rows. The locked limits of the column sense and
the bias (``column_sense.limits.toml``, ``bias_ref.limits.toml``) have no configuration yet,
because those blocks are not drawn, and their rows stand in ``signoff/pending``. Only a last line of
``SIGNOFF PASS`` is signed off. ``SIGNOFF OPEN`` means that everything that failed is listed in
``signoff/pending``.

The logic has no configuration of its own. Its benches (``counter``, ``sequencer``) and its flow
(``counter_flow``) are command benches of the models configuration with no corner.

signoff's table labels every row of the models configuration "on the schematic", although the
benches simulate the extracted pixel: the netlist it hands the benches holds "pixel, extracted by
Magic", and the column decks reach the pixel's inner nets under the names of the extracted netlist
(``xpix0.xbit0_bit``). Magic also gives the release-compensation dummy the node's whole Metal1
area as its source junction (``doc/layout.rst``), which adds about a femtofarad to the simulated
node. Neither fails a check, so neither stands in ``signoff/pending``.

### CPU

CI must end within 120 minutes on a machine of two cores, with no simulation over 10 minutes of
CPU, and the whole run is budgeted at 120 CPU minutes before the tile and 200 with it. The timed
runs of ``.ci/run`` below were on clean clones (``CI=true``, empty HOME), all green with the
verdicts of their commits. d52661a has the circuits and benches of e3bc5e0, with the tall pixel;
0e2c992 and later commits are the square pixel with the tile. The runs of 3873add are the latest:
the two-core run under ``/usr/bin/time`` and ``taskset -c 0,1``, the eight-core run under the
shell's ``time`` with no ``taskset``, each clone with the locked files beside it.

| Commit | Cores | Wall time | CPU (user and system) | Column deck, analysis time a corner |
|---|---|---|---|---|
| d52661a | 2 (``taskset -c 0,1``) | 55 min 60 s | 108.9 min (6,496 s and 35 s) | 480 to 556 s |
| d52661a | 8 (``taskset -c 0-7``) | 22 min 5 s | 129.1 min (7,707 s and 42 s) | 680 to 935 s |
| 0e2c992 | 8 (``taskset -c 0-7``) | 20 min 29 s | 128.6 min (7,661 s and 56 s) | 583 to 863 s |
| faa7730 | 8 (``taskset -c 0-7``) | 23 min 56 s | 152.4 min (9,080 s and 64 s) | 719 to 1056 s |
| d1f0a85 | 8 (no ``taskset``; the clone has no locked files beside it, so lock was not applicable) | 24 min 56 s | 156.1 min (9,294 s and 70 s) | 720 to 1056 s |
| 3873add | 2 (``taskset -c 0,1``) | 67 min 22 s | 131.9 min (7,863 s and 52 s) | 518 to 755 s, sharing two cores with the other configurations |
| 3873add | 8 (no ``taskset``) | 19 min 38 s | 122.1 min (7,272 s and 53 s) | 578 to 801 s |

The square pixel with the tile meets the two-core limits of the whole run: 67 min 22 s of the
120 allowed and 131.9 of the 200 CPU minutes. The 10 CPU minutes a simulation is not shown for
the column deck under load, which stands open in ``signoff/pending`` (``column_deck_cpu``). Alone
on one core (``signoff sim signoff/nenpix.toml column --corner tt`` under ``taskset -c 0``, at
3873add) it took 541.5 s of user and 1.3 s of system CPU. In the eight-core run its analysis time,
which is elapsed time, was 790 to 801 s at tt, ss_cold and ff_hot; the runs slow each other on
this machine (on d52661a the same work took 19 % more CPU on eight cores than on two, and six
copies of a short column deck each took 1.6 to 2.0 times as long as one alone). In the two-core
run the three configurations share two cores, so there its analysis time is elapsed time beside
other runs. Neither CI run took the deck's own CPU apart. The spread between runs of
one commit is wide too: faa7730 (the ratio deck's step changed) and d1f0a85 took 24 to 28 minutes
more CPU than 0e2c992, and 3873add, whose changes since d1f0a85 are in documents and the pending
list only, 34 minutes less than d1f0a85. The two-core run of d52661a shared the machine with layout
work on the other cores; the runs of 3873add had the machine to themselves, one after the other.

| Bench | Runs in CI | Two-core run of 3873add | Eight-core run of 3873add |
|---|---|---|---|
| column | 5 corners | 518 to 755 s elapsed beside other runs; 543 s of CPU alone at tt | 578 to 801 s |
| transfer | 5 corners, two decks each | 195 to 223 s a deck | 179 to 200 s a deck |
| model | tt, six decks | ramp 185 s (``trtol=1``), transfer 201 and 205 s, offset 34 s, comparator 4 s | ramp 170 s, transfer 186 and 190 s, offset 26 s, comparator 3 s |
| tile (``tile.toml``) | DRC, LVS, extraction, one fault | DRC 736 s, LVS and extraction 956 s, fault 543 s, elapsed beside other runs | DRC 316 s, LVS and extraction 396 s, fault 201 s, about 15 min in all |
| fpn, power, offset, tail, leakage, ratio, logic and flow | as listed in the configurations | not timed apart | not timed apart |

The transfer and model figures are the CPU of each reaped deck, printed in the run; the column and
tile figures are the analysis and section times printed in the run, which are elapsed times. The
CPU of a deck moves by a factor of two with what else the machine does and between sessions, so
figures compare only within one session. Every ngspice run uses one thread.

Documents
---------

- ``doc/datasheet.rst``: pins, operating conditions, timing, the transfer function with the model's
  terms, gain spread and noise, power, area, and every row at every corner.
- ``doc/design_notes.rst``: the blocks, operation, tile control, model, benches, planted faults and
  simulator settings.
- ``doc/design_review.rst``: faults found in the plan, their fixes and what covers them.
- ``doc/failures.rst``: design failures met on the way, with cause and fix.
- ``doc/layout.rst``: the drawn pixel, its matching arrangement, the sense node's wiring and
  shielding, and the range ratio of the extracted pixel.
- ``doc/recorded_runs.rst``: the runs made outside CI, each with the run that made it.
- ``signoff/pending``: every row not met yet and every part not built yet, with its reason.

Packages
--------

The project imports numpy, pytest and matplotlib from PyPI (``requirements.txt``). Every other tool
(ngspice 45, Verilator, Icarus, Magic, Yosys, OpenROAD and its flow scripts in ``$FLOW_HOME``, the
IHP SG13G2 kit and ``signoff``) is the machine's own; ``make layout-png`` uses KLayout's Python
module from ``$PYTHON_EXE``. The plan names Icarus for the counter's co-simulation in ngspice. Its
``d_cosim`` shim voided runs with time-reversal errors, so the counter is co-simulated through
Verilator, built from source by ``make build``, and Icarus runs the logic's benches.
