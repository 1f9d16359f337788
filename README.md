Nenpix
======

Nenpix is a digital pixel for an always-on vision sensor on IHP SG13G2. Each pixel turns its
photocurrent into a discharge time by pulse-width modulation with asynchronous self-reset, and
stores the 8-bit Gray code that stands on a global bus when its comparator trips. Four pixels share
eight bit lines and a column sense stage. A range pin adds integration capacitance, so one pixel
serves dim scenes (50 fF, 1.0 to 12 nA) and bright ones (200 fF, 4 to 50 nA). The pixel is drawn
in Magic from the kit's device generators, 21.0 by 64.8 um, and every bench simulates its
extracted layout.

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

Every row figure below is from the extracted pixel (Magic, capacitance only), from the whole CI run
on a clean clone of commit 3dad0ae (``.ci/run``, which ends in ``signoff run`` on
``signoff/nenpix.toml`` and ``signoff/pixel.toml``), except where the Run column says otherwise.
That commit differs from the present one only in the start detector's gate capacitor, which sets
the preset pulse (see readout). Rows that are not met yet stand in ``signoff/pending``.

| Row | Limit | Figure | Corners | Run | State |
|---|---|---|---|---|---|
| readout | 0 bit errors | 0 at tt, ss_cold, ff_hot, fs_hot; 3 at sf_cold before the start pulse was lengthened (see below) | all five | ``column`` (extracted) | met at four corners; sf_cold rerun below |
| conversion | 0 faults | 0 | all five | ``column`` (extracted) | met |
| transfer | at most 2.5 LSB | 0.718 worst (ff_hot); 0.673 at tt | all five | ``transfer`` (extracted) | met |
| range_ratio | 3.8 to 4.2 | 3.900 (fs_hot) to 4.058 (sf_cold); 4.048 at tt | all five | ``transfer`` (extracted) | met |
| dark_code_low | at most 229 | 222 worst (sf_cold); 221 at tt | all five | ``transfer`` (extracted) | met |
| dark_code_bright | at most 229 | 226 worst (ss_cold, fs_hot); 225 at tt | all five | ``transfer`` (extracted) | met |
| gain_tt | at most 5 % | 2.03 % | tt | ``transfer`` (extracted) | met |
| gain_fpn | sigma/mean at most 0.01 | 0.0065 (30 samples) | tt | ``fpn`` (extracted pixel, mismatch from the kit's models) | met |
| trip_offset | sigma at most 3 mV | 2.54 mV (50 samples) | tt | ``offset`` (schematic comparator) | met |
| tail_headroom | at least 0 mV | 120.9 mV worst (ss_cold); 165.9 at ff | all five at 1.08 V, -20 C | ``tail`` (schematic comparator) | met |
| power | at most 1.5 uA | 1.067 uA (pixel 0.765, bus share 0.270, sixteenth of the bias branch 0.031) | tt | ``power`` (extracted) | met |
| node_leakage (stretch) | at most 5 pA | 3.1 pA at 1.08 V, 12.6 pA at 1.32 V | ff_hot | ``leakage`` (extracted) | missed, stretch (gates nothing) |
| model_agreement | at most 1 LSB | none | tt | not built | pending |
| counter_bench, counter_reset | 0 | none | tt | not built | pending |
| flow_routing, flow_setup, flow_hold | 0, at least 0 ns | none | tt | not built | pending |

The range ratio of the pixel alone (``signoff/pixel.toml``, bench ``ratio``, extracted) is
3.905 (fs_hot) to 4.046 (ss_cold), 4.030 at tt, and the drawn pixel passes DRC (zero errors)
and LVS in the same run. At the six crossings (``make crossings``, below) the transfer bench on
the extracted pixel gives 3.972 to 4.116.

The fix for the preset at sf_cold (a start-detector gate capacitor 1.5 um long, see
``doc/failures.rst``) was made after that CI run. A second clean-clone CI run on the present commit
was started, and its column run at sf_cold had not ended when this was written, so the readout
row at sf_cold is not yet confirmed on the present commit.

Commands
--------

The whole column at typical (four pixels, two one-frame decks side by side, four reads each):

    make sim

Every test, as CI runs it (Python tests, the open items, then ``signoff run`` on each
configuration in ``signoff/``, side by side):

    make test

``.ci/run`` installs what the project imports, builds the counter and the drawn pixel from source
(``make build``), lints the counter and calls ``make test``. ``make layout``, ``make coupling``
and ``make layout-png`` build the pixel's GDS, print the sense node's coupling to the column lines
and redraw ``doc/pixel_layout.png``.

Sign-off
--------

The project needs the sign-off command ``signoff``, which is installed on the machine and is not
part of this repository. ``signoff/nenpix.toml`` (kind models) includes the locked limits
``signoff/nenpix.limits.toml`` and holds every row of the specification on the column and its
benches. ``signoff/pixel.toml`` (kind analog) includes ``signoff/pixel.limits.toml`` and holds the
drawn blocks' DRC, LVS and extraction and the range ratio of the pixel alone. Only a last line of
``SIGNOFF PASS`` is signed off. ``SIGNOFF OPEN`` means that everything that failed is listed in
``signoff/pending``.

signoff's table labels every row of the models configuration "on the schematic", although the
benches simulate the extracted pixel: the netlist it hands the benches holds "pixel, extracted by
Magic", and the column decks find the flat net names (``xbit0_bit``). Magic also gives the
release-compensation dummy the node's whole Metal1 area as its source junction
(``doc/layout.rst``), which adds about a femtofarad to the simulated node. Neither fails a check,
so neither stands in ``signoff/pending``.

Blocks
------

Every block is a hand-written SPICE subcircuit of sg13_lv devices in ``cells/``, with the reasons
for its sizes beside the devices. Supplies are ``vdd`` and ``vss``.

| Block | Ports besides vdd, vss | Contents |
|---|---|---|
| sense_node | node, vc, rst_b, range, range_b | pmos reset switch (gate at vdd when off), dummy switch that takes back its release charge, two cmim units, pmos range and park switches, nine cmim units and a depletion nmos gate for the bright range |
| comparator | inp, inm, vbn, en, trip | long nmos pair, pmos mirror, matched pmos gain stage, buffer, 1 uA tail and sink switched in their source by en |
| sr_latch | trip, st_int, q, en, rst_b, wr, wr_b | NOR latch, write pulses on the rising edges of st_int and q, delayed en and reset drive |
| memory_bit | d, wr, wr_b, rs, bl | latch with clocked feedback, two-nmos read stack |
| pixel | pd, vc, vref, vbn, st_int, range, g0..g7, rs, bl0..bl7 | the blocks above, eight memory bits, range inverter |
| bias_ref | ibias, vbn | tail replica diode and filter |
| column_sense | bl, pre_b, sense, dout | precharge, half keeper, sense inverter, output latch |

The pixel is drawn in ``layout/`` (one Magic Tcl proc per block) and described in
``doc/layout.rst``: comparator at the bottom, range inverter, sense node with its 4 by 3 cmim
array, and the logic (latch and eight bits) on top, with the sixteen column lines on Metal4 in the
order g0 bl0 ... g7 bl7 so pixels abut in a column. The extracted coupling from the sense node to
any column line is at most 0.0067 fF (g0), against 0.02 fF allowed.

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

| Bench | Circuit | Figures | CPU a corner (tt) |
|---|---|---|---|
| column | ``benches/column_frames.py``: two one-frame decks side by side, each the four-pixel column with bias_ref, eight column_sense and the counter through kit buffers, started from ``.ic`` memory and latch states, a real start pulse, one frame and four reads | ``bit_errors``, ``conversion_faults`` | 875 + 888 s (tt); 804 to 907 s a deck over the five corners |
| transfer | ``benches/transfer_low.spice`` and ``transfer_bright.spice`` side by side (``benches/run_decks.py``): seven pixels each, bus held still, codes from trip times, a dark-end pixel at 55 or 220 fF after a 5 us sizing run; ``fit.py transfer`` | ``fit_error_lsb``, ``range_ratio``, ``dark_code_low``, ``dark_code_bright``, ``gain_error_pct`` | 288 + 285 s (tt); 270 to 292 s a deck |
| fpn | ``benches/fpn.spice``: one pixel, six low-range currents in six frames, 30 mismatch samples; post ``fit.py fpn`` | ``gain`` | about 28 s a sample |
| offset | ``benches/offset.spice``: comparator with its latch, DC sweep of the input, 50 mismatch samples | ``trip_offset_mv`` | about 4 s a sample |
| tail | ``benches/tail.spice``: comparator tail operating point during a slow input ramp | ``tail_margin_mv`` | 2 s |
| power | ``benches/power.spice``: one pixel at 1.0 nA in the low range, the bus buffers and a sixteenth of the column's bias branch, over one frame | ``supply_current_ua`` | about 3 min |
| leakage | ``benches/leakage.spice``: node drift with the switches off at 0.67 V, at 1.08 V and 1.32 V | ``node_leakage_pa`` | 7 s for both supplies |
| ratio (pixel.toml) | ``benches/ratio.spice``: the extracted pixel alone, two currents in each range, ratio from trip times; post ``fit.py ratio`` | ``range_ratio`` | about 1 min |

The column and transfer times are the CPU seconds that each deck printed in the clean-clone CI
run; the others are single runs at tt made on this machine before the comparator was resized and
the pixel drawn, so they are estimates for the present design. Every ngspice run uses one thread.
That CI run (``.ci/run`` on a clean clone with an empty HOME) took 33 min 17 s of wall time on
8 cores and 225 minutes of CPU, with two short recorded runs beside it for its first quarter hour.
The column decks take 13 to 15 minutes of CPU each, over the aim of about 10 minutes per
simulation: nearly all of it is spent at the bus edges (about 150 time points an edge), where the
configuration's charge tolerance sets the step. A 2-core machine would need about two hours, at
CI's limit, so the column decks are the first to cut before more benches are added.

The planted faults are ``tests/faults/pair_length_slip.patch`` (the input pair's length typed as
0.48 um, caught by ``trip_offset``) and ``tests/faults/trip_via_missing.patch`` (the via that
carries trip to the logic left out, caught by LVS).

Simulator settings
------------------

Every deck runs with ``method=gear reltol=1e-4 chgtol=1e-16 klu``. With ngspice's default charge
tolerance (1e-14 C, more than the charge on most nodes here) the step control walked over the
pixel's trips and write pulses. At ss_cold the default sparse solver reordered its matrix at
nearly every step; the KLU solver does not. The column decks also set ``xtrtol=7``, because ngspice
cuts the truncation tolerance to 1 in any circuit with XSPICE devices, and hold the step to 5 ns,
because longer steps taken back over a clock edge stopped a deck at ss_cold. The transfer decks
hold the step to 10 ns for the same reason at a crossing. ``doc/failures.rst`` gives the runs.

Recorded runs outside CI
------------------------

These benches are run by ``make`` (configuration ``benches/extra.toml``, which includes the
sign-off configuration, so the pixel is the extracted one) and are not part of CI. Leaf-cell decks
(sense_corners, input_charge, pair_headroom, tail, units) simulate the schematic blocks.

| Run | Corners | Result |
|---|---|---|
| ``make crossings``, transfer (extracted) | ss_cold, ss_cold_1v32, ff_hot_1v08, ff_cold_1v32, ff_hot_wcs, ss_cold_bcs | range ratio 4.057, 4.094, 3.978, 4.116, 4.089, 3.972; dark code low 221, 221, 221, 220, 219, 221; dark code bright 226, 227, 226, 224, 225, 226; fit error at most 0.69 LSB |
| ``make crossings``, ratio (extracted) | same six | 4.046, 4.036, 3.962, 4.108, 4.070, 3.976 |
| ``make crossings``, pair_headroom (schematic) | same six | M1's Vds with the input at Vc: 135, 368, 203, 385, 436, 135 mV |
| ``make crossings``, sense_corners (schematic) | same six | release step in the low range -0.51, -1.11, +0.47, -0.26, -0.15, -0.52 mV; the 1 mV own budget is missed by 0.11 mV at ss, -20 C, 1.32 V |
| ``make crossings``, input_charge (schematic) | same six | comparator input charge 16.5, 15.7, 17.2, 15.3, 16.6, 16.5 fF |
| ``make crossings``, tail (schematic) | same six | the row fixes 1.08 V and -20 C, so only process and passives vary: 120.9 mV (ss), 165.9 mV (ff) |
| ``make crossings``, units (schematic) | same six | latch, memory and readout decks read 0 errors; write pulses 3.5 to 7.1 ns, before the start detector's capacitor was lengthened (the start pulse is now 7.6 to 9.8 ns at ff_hot, sf_cold and ss_cold) |
| ``make crossings``, leakage (extracted) | same six | node leakage 1.4 to 13.6 pA at 1.08 V and 1.32 V, the most at ff, 85 C, 1.32 V with passives wcs (binding budget 20 pA) |
| ``make overrange`` (extracted) | all five | 0.3 nA pixels read Gray(255) from 0x00 and mid-rail starts at every corner; 1.2 uA pixels read Gray 1 at tt, ss_cold, sf_cold and fs_hot and Gray 0 at ff_hot (listed in ``signoff/pending``) |
| ``make sense-corners`` (schematic) | tt, ss_cold, ff_hot | release step in the low range -0.41, -0.49, -0.18 mV |
| ``make input-charge`` (schematic) | tt, ss_cold, ff_hot, fs_hot | comparator input charge 14.1, 13.9, 14.4, 15.9 fF with the 500 nA tail (before it was doubled) |

The crossings are ss (-20 C) at 1.08 V with passives wcs (the signed-off ss_cold) and at 1.32 V,
ff (85 C, 1.08 V, passives bcs), ff (-20 C, 1.32 V), ff (85 C, 1.32 V) with passives wcs and ss
(-20 C, 1.08 V) with passives bcs. The leaf-cell decks simulate the schematic, which has no
wiring on the node, so their capacitances and ratios read lower and higher than the pixel's.

Documents
---------

- ``doc/design_review.rst``: faults found in the plan, their fixes and what covers them.
- ``doc/failures.rst``: design failures met on the way, with cause and fix.
- ``doc/layout.rst``: the drawn pixel, its matching arrangement, the sense node's wiring and
  shielding, and the range ratio of the extracted pixel.
- ``signoff/pending``: every row not met yet and every part not built yet, with its reason.

Packages
--------

The project imports numpy and pytest from PyPI (``requirements.txt``). Every other tool
(ngspice 45, Verilator, Icarus, Magic, the IHP SG13G2 kit and ``signoff``) is the machine's own;
``make layout-png`` uses KLayout's Python module from ``$PYTHON_EXE``.
