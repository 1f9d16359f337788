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

Every row figure below is from the whole CI run on a clean clone of commit 2d6017c (``.ci/run``,
empty HOME, 8 cores, 49 min 37 s), which ends in ``signoff run`` on ``signoff/nenpix.toml`` and
``signoff/pixel.toml``; both gave SIGNOFF PASS. Three more clean-clone runs gave the same figure
for every row, each with SIGNOFF PASS for both configurations: commit c380b56 before it
(37 min 0 s), 05fe606, which changes only documents (47 min 42 s), and 5a37a53, which shares one
line fit within the model's code and reads the dark pixels' reading time from the ramp deck
(42 min 58 s). Later commits change only documents. The pixel in every bench of the models
configuration is the extracted layout (Magic, capacitance only); the comparator leaf cell of
``offset`` and ``tail`` is the schematic.

| Row | Limit | Figure | Corners | Run | State |
|---|---|---|---|---|---|
| readout | 0 bit errors | 0 | all five | ``column`` (extracted) | met |
| conversion | 0 faults | 0 | all five | ``column`` (extracted) | met |
| transfer | at most 2.5 LSB | 0.718 worst (ff_hot); 0.673 at tt | all five | ``transfer`` (extracted) | met |
| range_ratio | 3.8 to 4.2 | 3.900 (fs_hot) to 4.058 (sf_cold); 4.048 at tt | all five | ``transfer`` (extracted) | met |
| dark_code_low | at most 229 | 222 worst (sf_cold); 221 at tt | all five | ``transfer`` (extracted) | met |
| dark_code_bright | at most 229 | 226 worst (ss_cold, fs_hot); 225 at tt | all five | ``transfer`` (extracted) | met |
| gain_tt | at most 5 % | 2.03 % | tt | ``transfer`` (extracted) | met |
| gain_fpn | sigma/mean at most 0.01 | 0.0065 (30 samples) | tt | ``fpn`` (extracted pixel, mismatch from the kit's models) | met |
| trip_offset | sigma at most 3 mV | 2.54 mV (50 samples) | tt | ``offset`` (schematic comparator) | met |
| tail_headroom | at least 0 mV | 120.9 mV worst (ss_cold); 165.9 at ff_hot | all five at 1.08 V, -20 C | ``tail`` (schematic comparator) | met |
| power | at most 1.5 uA | 1.067 uA | tt | ``power`` (extracted) | met |
| model_agreement | at most 1 LSB | 0 LSB over the twelve currents | tt | ``model`` (model against the extracted pixel) | met |
| counter_bench | 0 failures | 0 | none (RTL) | ``counter`` (Icarus) | met |
| counter_reset | 0 unknown outputs | 0 | none (RTL) | ``counter`` (Icarus) | met |
| flow_routing | 0 violations | 0 | slow and fast Liberty | ``counter_flow`` (stock flow, routed) | met |
| flow_setup | at least 0 ns | 9.248 ns (slow) | slow and fast Liberty, 5 % derate | ``counter_flow`` | met |
| flow_hold | at least 0 ns | 0.201 ns (fast) | slow and fast Liberty, 5 % derate | ``counter_flow`` | met |
| node_leakage (stretch) | at most 5 pA | 28.0 pA at 1.08 V, 30.9 pA at 1.32 V (node 10 mV below Vc) | ff_hot | ``leakage`` (extracted) | missed, stretch (gates nothing) |

The power figure is the pixel's own 0.765 uA, the bus buffers' 0.270 uA charged to the one pixel
of the bench, and a sixteenth of the column's 500 nA bias branch, 0.031 uA. The range ratio of the
pixel alone (``signoff/pixel.toml``, bench ``ratio``, extracted) is 3.905 (fs_hot) to 4.051
(sf_cold), 4.030 at tt, and the drawn pixel passes DRC (zero errors) and LVS in the same run. The
four planted faults are caught in the same runs (below).

The model's own figures at tt (same run) and its predicted gain spread:

| Figure | Value | Source |
|---|---|---|
| node capacitance, low and bright range | 50.27 fF, 201.83 fF (ratio 4.004) | extracted pixel, three lit pixels a range |
| release step, low and bright | +1.70 mV, +0.66 mV | extracted pixel, dark pixel |
| leakage over the swing (at Vc) | 7.9 pA (9.6 pA) low, 4.9 pA (18.4 pA) bright | extracted pixel |
| range switch lag | 75 ns | extracted pixel (bright release time against the low one) |
| comparator delay | 152.8 ns at 100 mV/us, 129.2 ns less per decade of slope | extracted pixel, six slopes |
| offset sigma | 2.35 mV (30 samples, seed 11) | schematic comparator, kit mismatch sections |
| predicted gain spread, low range | 0.59 % (offset 0.585 %, cmim 0.089 %) | model; the ``fpn`` bench gives 0.65 % |
| temporal noise per conversion, low range | 0.078 % (kTC 287 uV, comparator 129 uV estimate) | model; ``.noise`` of the comparator's first stage |

Commands
--------

The whole column at typical (four pixels, two one-frame decks side by side, four reads each):

    make sim

Every test, as CI runs it (Python tests, the open items, then ``signoff run`` on each
configuration in ``signoff/``, side by side):

    make test

``.ci/run`` installs what the project imports, builds the counter and the drawn pixel from source
(``make build``), lints the counter and calls ``make test``. ``make test`` prints the log of a
configuration that failed last, so its last line is the verdict of a failed configuration whenever
there is one. Other targets:

| Target | What it does |
|---|---|
| ``make counter`` | the counter's self-checking bench and reset test in Icarus |
| ``make flow`` | the counter through the stock OpenROAD flow, into ``build/flow`` |
| ``make records`` | one model run at tt, then the transfer curve at one-code resolution and the gain spread over 1,000 model pixels (``model/records.py``) |
| ``make datasheet`` | ``make records``, an ``fpn`` run and the datasheet's plots (``doc/plots.py``) |
| ``make datasheet-table`` | the datasheet's table of rows, from the last ``signoff run`` of both configurations |
| ``make layout``, ``make coupling``, ``make layout-png`` | the pixel's GDS, the sense node's coupling to the column lines, ``doc/pixel_layout.png`` |
| ``make crossings``, ``make overrange``, ``make units`` | recorded runs outside CI (below) |

Sign-off
--------

The project needs the sign-off command ``signoff``, which is installed on the machine and is not
part of this repository. ``signoff/nenpix.toml`` (kind models) includes the locked limits
``signoff/nenpix.limits.toml`` and holds every row of the specification on the column and its
benches. ``signoff/pixel.toml`` (kind analog) includes ``signoff/pixel.limits.toml`` and holds the
drawn blocks' DRC, LVS and extraction and the range ratio of the pixel alone. Only a last line of
``SIGNOFF PASS`` is signed off. ``SIGNOFF OPEN`` means that everything that failed is listed in
``signoff/pending``.

The counter has no configuration of its own. Its bench (``counter``) and its flow
(``counter_flow``) are command benches of the models configuration with no corner, and they print
the figures of the rows ``counter_bench``, ``counter_reset``, ``flow_routing``, ``flow_setup`` and
``flow_hold``.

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
co-simulated through Verilator, built from source by ``make build``, and Icarus lints it and runs its bench and reset test.

Operation
---------

A frame is 256 counts of the 10 MHz clock followed by 64 counts of blanking (32.0 us). While
``st_int`` is high every latch is reset, every node is held at Vc and the comparator bias is on.
The rising edge of ``st_int`` writes Gray(255) into every memory, and the counter puts Gray(0) on
the bus before integration starts. When the node crosses Vref the latch sets, the write pulse
copies the bus into the memory, and about 5 ns later the comparator bias is cut and the node is
reset to Vc. Readout happens in blanking: precharge 40 ns, evaluate 40 ns, sense at 80 ns.

Model and logic
---------------

The model (``model/nenpix_model.py``) gives each pixel's code as

    code = round((t_rel + C (Vc + v_step - Vref + v_os) / (I + I_leak) + t_d(s)) / T_clk)

with the node capacitance C of each range over the swing (the comparator's input charge
included), the release time and step, the swing's mean leakage, the comparator's systematic offset
and its delay against the node's slope s. Its bench (``model/bench.py``, the command bench
``model``) measures every term at the corner it runs, from its own decks: a ramp deck of the
extracted pixel (``model/decks/ramp.spice``, three lit pixels and a dark one in each range, at
currents that are not the sweep's), the leaf comparator's input charge and ``.noise``
(``model/decks/comparator.spice``), one comparator on the typical header for the systematic offset
and thirty comparators on the kit's mismatch sections with a fixed seed for its sigma. It then runs
the transfer sweep's two decks on the same netlist and prints the largest code difference,
``model_error_lsb``. It reads no result of another bench. The gain spread it predicts adds the
offset sigma over the swing and the kit's cmim mismatch figure for the range's cmim units; kTC
and the comparator's noise are printed apart, as temporal noise per conversion, because the
``fpn`` bench cannot see them.

The Gray counter (``rtl/gray_counter.sv``) has a self-checking Icarus bench around a reference
model (``benches/counter_tb.sv``: every count of several frames, blanking, ``st_int`` at every
point of blanking and in mid-frame, pulses of 1, 3 and 12 periods, resets in mid-frame, in blanking
and during a start, and the one-bit-per-count rule on the bus) and a reset test
(``benches/counter_reset_tb.sv``), both run by ``benches/counter.py``. ``flow/run.py`` puts it
through the stock OpenROAD flow for ihp-sg13g2 (synthesis to detailed routing, CORNERS slow and
fast, 5 % derate in ``flow/constraint.sdc``, the settings of ``signoff help closing``), times the
routed design at each corner on its own, and checks that every ``gray`` port is driven by a
flip-flop through buffers only (``flow/drivers.py``). The routed counter has 67 cells (9 flip-flops)
in a 100 by 100 um die. Registers that reset to one are mapped to ``sg13g2_dfrbp_1``, which drives
``gray[7]`` from its Q_N pin through a buffer; the check takes Q_N as a register output, because it
changes only with the stored state.

Benches
-------

| Bench | Circuit | Figures | CPU a corner |
|---|---|---|---|
| column | ``benches/column_frames.py``: two one-frame decks side by side, each the four-pixel column with bias_ref, eight column_sense and the counter through kit buffers, started from ``.ic`` memory and latch states, a real start pulse, one frame and four reads | ``bit_errors``, ``conversion_faults`` | 1135 to 1256 s a deck (826 to 1009 s in the earlier run) |
| transfer | ``benches/transfer_low.spice`` and ``transfer_bright.spice`` side by side (``benches/run_decks.py``): seven pixels each, bus held still, codes from trip times, a dark-end pixel at 55 or 220 fF after a 5 us sizing run; ``fit.py transfer`` | ``fit_error_lsb``, ``range_ratio``, ``dark_code_low``, ``dark_code_bright``, ``gain_error_pct`` | 352 to 405 s a deck (275 to 327 s) |
| model | ``model/bench.py``: ramp deck, comparator deck, two offset decks and the two transfer decks, side by side (tt only) | ``model_error_lsb`` and the model's terms | 232 + 7 + 51 + 705 s (203 + 4 + 39 + 554 s) |
| fpn | ``benches/fpn.spice``: one pixel, six low-range currents in six frames, 30 mismatch samples; post ``fit.py fpn`` | ``gain`` | about 28 s a sample |
| offset | ``benches/offset.spice``: comparator with its latch, DC sweep of the input, 50 mismatch samples | ``trip_offset_mv`` | about 4 s a sample |
| tail | ``benches/tail.spice``: comparator tail operating point during a slow input ramp | ``tail_margin_mv`` | 2 s |
| power | ``benches/power.spice``: one pixel at 1.0 nA in the low range, the bus buffers and a sixteenth of the column's bias branch, over one frame | ``supply_current_ua`` | about 3 min |
| leakage | ``benches/leakage.spice``: drift of one node held at 0.67 V and one 10 mV below Vc, with the switches off, at 1.08 V and 1.32 V | ``node_leakage_pa`` | about 10 s |
| counter | ``benches/counter.py``: Icarus bench and reset test (no corner) | ``failures``, ``unknown_outputs`` | a few seconds |
| counter_flow | ``flow/run.py``: stock OpenROAD flow, one thread (no corner) | ``route_violations``, ``setup_slack_ns``, ``hold_slack_ns`` | about 90 s |
| ratio (pixel.toml) | ``benches/ratio.spice``: the extracted pixel alone, two currents in each range, ratio from trip times; post ``fit.py ratio`` | ``range_ratio`` | about 1 min |

The column, transfer and model times are the CPU seconds that each deck printed in the two
clean-clone CI runs above, with 14 or more simulations sharing the 8 cores; the others are single
runs at tt on this machine. Every ngspice run uses one thread. The two runs took 49 min 37 s and
37 min 0 s of wall time on 8 cores, against an aim of 30 minutes, and every deck took about a
quarter more CPU in the slower one. The column decks take 14 to 21 minutes of CPU each, over the
aim of about 10 minutes per simulation, and they are two thirds of the CPU of a run. A short
profile of a column deck at tt put 84 of the 117 time points of each count in the 2 ns that follow
the bus edge. A charge tolerance of 1e-15 C cut the time points by a third in that profile, but it
is the tolerance that keeps the step control on the pixel's write pulses, so it was not adopted.
A 2-core machine would need two hours or more, at CI's limit.

The planted faults, each a patch under ``tests/faults/`` that signoff applies to a copy:

| Fault | Slip | Caught by |
|---|---|---|
| ``pair_length_slip`` | the input pair's length typed as 0.48 um | ``trip_offset`` |
| ``bias_diode_width_slip`` | the bias_ref diode typed 0.5 um wide, so every tail mirrors 4:1 and the model's comparator delay moves with it | ``power`` (1.73 uA at tt) |
| ``counter_binary_last_code`` | the counter's last code typed as binary 255, which is Gray(170) | ``counter_bench`` |
| ``trip_via_missing`` (pixel.toml) | the via that carries trip to the logic left out | LVS |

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
| ``make crossings``, leakage (extracted) | same six | node leakage 1.4 to 13.6 pA at 1.08 V and 1.32 V, the most at ff, 85 C, 1.32 V with passives wcs; run before the bench held a second node near Vc, so these are the 0.67 V figures only |
| ``make overrange`` (extracted) | all five | 0.3 nA pixels read Gray(255) from 0x00 and mid-rail starts at every corner; 1.2 uA pixels read Gray 1 at tt, ss_cold, sf_cold and fs_hot and Gray 0 at ff_hot (listed in ``signoff/pending``) |
| ``signoff sim ... column --corner sf_cold`` (extracted) | sf_cold | 0 bit errors and 0 conversion faults with the 1.5 um start-detector capacitor; frame decks 1177 and 1103 s of CPU beside other runs |
| ``signoff sim ... model`` (extracted pixel, leaf comparator) | ss_cold, ff_hot | ``model_error_lsb`` 0 at both; node 51.39 and 206.86 fF (ss_cold), 49.83 and 197.24 fF (ff_hot); release step +1.28 and +2.14 mV in the low range; swing leakage 5.0 pA (ss_cold) and 19.7 pA (ff_hot) in the low range; the bright range's fitted leakage is -8.2 pA at ss_cold, an effective term that takes up what the three crossings do not follow; offset sigma 2.36 and 2.33 mV |
| ``make records`` (model, tt) | tt | low range: 184 codes, a = 201.44 nA LSB, b = 1.69, the model's codes within 0.566 LSB of their fit, code widths 0.969 to 1.011 LSB; bright range: 187 codes, a = 812.53 nA LSB, within 0.408 LSB, widths 0.973 to 1.005 LSB; gain spread over 1,000 model pixels (offset and cmim, seed 2026) 0.576 % |
| ``make datasheet`` (extracted) | tt | ``fpn`` 0.00646 (30 samples) and the plots under ``doc/`` |
| ``make sense-corners`` (schematic) | tt, ss_cold, ff_hot | release step in the low range -0.41, -0.49, -0.18 mV |
| ``make input-charge`` (schematic) | tt, ss_cold, ff_hot, fs_hot | comparator input charge 14.1, 13.9, 14.4, 15.9 fF with the 500 nA tail (before it was doubled) |

The crossings are ss (-20 C) at 1.08 V with passives wcs (the signed-off ss_cold) and at 1.32 V,
ff (85 C, 1.08 V, passives bcs), ff (-20 C, 1.32 V), ff (85 C, 1.32 V) with passives wcs and ss
(-20 C, 1.08 V) with passives bcs. The leaf-cell decks simulate the schematic, which has no
wiring on the node, so their capacitances and ratios read lower and higher than the pixel's.

Documents
---------

- ``doc/datasheet.rst``: pins, operating conditions, timing, the transfer function with the model's
  terms, gain spread and noise, power, area, and every row at every corner.
- ``doc/design_review.rst``: faults found in the plan, their fixes and what covers them.
- ``doc/failures.rst``: design failures met on the way, with cause and fix.
- ``doc/layout.rst``: the drawn pixel, its matching arrangement, the sense node's wiring and
  shielding, and the range ratio of the extracted pixel.
- ``signoff/pending``: every row not met yet and every part not built yet, with its reason.

Packages
--------

The project imports numpy, pytest and matplotlib from PyPI (``requirements.txt``). Every other tool
(ngspice 45, Verilator, Icarus, Magic, Yosys, OpenROAD and its flow scripts in ``$FLOW_HOME``, the
IHP SG13G2 kit and ``signoff``) is the machine's own; ``make layout-png`` uses KLayout's Python
module from ``$PYTHON_EXE``.
