Design notes
============

Blocks
------

Every block is a hand-written SPICE subcircuit of sg13_lv devices in ``cells/``, with the reasons
for its sizes beside the devices. Supplies are ``vdd`` and ``vss``.

.. list-table::
   :header-rows: 1
   :widths: 14 30 56

   * - Block
     - Ports besides vdd, vss
     - Contents
   * - sense_node
     - node, vc, rst_b, range, range_b
     - pmos reset switch (gate at vdd when off), dummy switch that takes back its release charge,
       two cmim units, pmos range and park switches, nine cmim units and a depletion nmos gate for
       the bright range
   * - comparator
     - inp, inm, vbn, en, trip
     - long nmos pair, pmos mirror, matched pmos gain stage, buffer, 1 uA tail and sink switched in
       their source by en
   * - sr_latch
     - trip, st_int, q, en, rst_b, wr, wr_b
     - NOR latch, write pulses on the rising edges of st_int and q, delayed en and reset drive
   * - memory_bit
     - d, wr, wr_b, rs, bl
     - latch with clocked feedback, two-nmos read stack
   * - pixel
     - pd, vc, vref, vbn, st_int, range, g0..g7, rs, bl0..bl7
     - the blocks above, eight memory bits, range inverter
   * - bias_ref
     - ibias, vbn
     - tail replica diode and filter
   * - column_sense
     - bl, pre_b, sense, dout
     - precharge, half keeper, sense inverter, output latch

The pixel is drawn in ``layout/`` (one Magic Tcl proc per block) and described in
``doc/layout.rst``. It is square, 39.85 um on a side: the sense node with its 4 by 3 cmim array
and the comparator on the left, the logic (latch and eight bits) and the range inverter on the
right. Every line that a column shares runs through it on Metal4 (g0 bl0 ... g7 bl7, vbn, st_int,
range, vc, vref) and every line that a row shares on Metal5 (rs, vdd, vss), so pixels abut in both
directions, and ``layout/tile.tcl`` draws the 16 by 16 array. In a 3 by 3 extraction the coupling
from the centre pixel's node to any line that moves, its own or a neighbour's, is at most
0.0183 fF (vbn), against 0.02 fF allowed.

The four-pixel column (``benches/column.spice``) is placed at the top level of the decks that
include it, with the bus and bit-line wire estimates and their coupling, so that signoff finds the
drawn pixel's inner nets under their schematic names. The Gray counter (``rtl/gray_counter.sv``)
keeps its state in Gray-coded registers and runs inside ngspice through ``d_cosim`` as a Verilator
model (``benches/gray_bus.spice``), driving the bus through kit ``sg13g2_buf_4`` cells. The plan
names Icarus for the co-simulation. Its ``d_cosim`` shim voided runs with time-reversal errors under
the tight charge tolerance (``doc/failures.rst``), so the counter is co-simulated through
Verilator, built from source by ``make build``, and Icarus lints it and runs its benches.

Operation
---------

A frame is 256 counts of the 10 MHz clock followed by blanking. While ``st_int`` is high every
latch is reset, every node is held at Vc and the comparator bias is on. The rising edge of
``st_int`` writes Gray(255) into every memory, and the counter puts Gray(0) on the bus before
integration starts. When the node crosses Vref the latch sets, the write pulse copies the bus into
the memory, and about 5 ns later the comparator bias is cut and the node is reset to Vc. Readout
happens in blanking: precharge, then ``rs`` of one row, then ``sense``, which latches the row's
bits in the column senses.

Tile control
------------

``rtl/tile_control.sv`` runs the tile around the Gray counter. Its ports:

.. list-table::
   :header-rows: 1
   :widths: 22 10 68

   * - Port
     - Direction
     - Function
   * - clk, rst_n
     - input
     - 10 MHz clock; asynchronous reset, active low
   * - frame, read, range
     - input
     - frame request with the range of its frame; read request, the readout without ``st_int``.
       Both are sampled on a rising edge while idle.
   * - gray[7:0], blank
     - output
     - the Gray bus and blank, straight from the counter's registers
   * - st_int, pixel_range
     - output
     - start pulse, 10 periods (1 us) from a falling edge; the range held for the frame
   * - pre_b, rs[15:0], sense
     - output
     - precharge (active low), one-hot row select, column-sense latch enable
   * - col_sel[15:0], valid, row[3:0], col[3:0]
     - output
     - one-hot column select onto the tile's ``dout[7:0]``, and which pixel is on it
   * - busy, overrun
     - output
     - a request is being served; sticky flag of a request that came while busy

A frame taken at a rising edge raises ``st_int`` on the next falling edge for 10 periods. The
counter loads Gray(0) at the first rising edge under ``st_int``, counts to Gray(255) and raises
``blank``, and the first precharge follows one period later. Each row then takes three periods
(precharge, evaluate with ``rs`` high, sense with ``rs`` and ``sense`` high) and sixteen
column-select periods with ``valid`` high, so a tile is read in 16 x 19 = 304 periods and a frame
with its readout takes 571 periods (57.1 us). A read request starts the same readout at once, with
the bus left at Gray(255). A request while busy is ignored and sets ``overrun``. A frame and a read
at the same idle edge take the frame, and the read counts as ignored. Every output leaves a
register, and the row and column decoders are registered one-hot, so no output glitches.

Model
-----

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
offset sigma over the swing and the kit's cmim mismatch figure for the range's cmim units. kTC
and the comparator's noise are printed apart, as temporal noise per conversion, because the
``fpn`` bench cannot see them.

Logic benches and flow
----------------------

The Gray counter (``rtl/gray_counter.sv``) has a self-checking Icarus bench around a reference
model (``benches/counter_tb.sv``: every count of several frames, blanking, ``st_int`` at every
point of blanking and in mid-frame, pulses of 1, 3 and 12 periods, resets in mid-frame, in blanking
and during a start, and the one-bit-per-count rule on the bus) and a reset test
(``benches/counter_reset_tb.sv``). The tile control has its own pair
(``benches/sequencer_tb.sv`` and ``benches/sequencer_reset_tb.sv``). Its bench checks every output
cycle by cycle against a reference model written apart from the RTL, with a fixed seed for its
random requests: 52 frames (26 in each range), 39 read requests and 83 whole tiles read, frames
back to back, requests while busy (during ``st_int``, counting and readout), a frame and a read at
the same edge, resets in mid-frame and in mid-read, range changes between frames, the length and
edges of every ``st_int``, every row and column in order with ``valid``, and the one-bit-per-count
rule on the bus. The reset test counts output bits that are unknown at several points during and
after reset. ``benches/counter.py`` runs both pairs (``--design sequencer`` for the tile control).

``flow/run.py`` puts the tile control, with the counter inside, through the stock OpenROAD flow for
ihp-sg13g2 (synthesis to detailed routing, CORNERS slow and fast, 5 % derate in
``flow/constraint.sdc``, the settings of ``signoff help closing``), times the routed design at
each corner on its own, and checks that every ``gray`` port is driven by a flip-flop through
buffers only (``flow/drivers.py``). The tile control synthesises to 249 cells (67 flip-flops) and
places as 6200 um2 in a 160 by 160 um die (41 % utilisation). Registers that reset to one are mapped to ``sg13g2_dfrbp_1``,
which drives ``gray[7]`` from its Q_N pin through a buffer. The check takes Q_N as a register
output, because it changes only with the stored state. The inputs ``frame``, ``read`` and ``range``
are constrained to arrive within 20 ns of a rising edge, and they must be low at the first rising
edge after reset is released.

Benches
-------

Every bench is run by ``signoff`` from ``signoff/nenpix.toml`` (kind models) or
``signoff/pixel.toml`` (kind analog). In the models configuration the pixel is the extracted
layout (Magic, capacitance only), and the comparator leaf cell of ``offset`` and ``tail`` is the
schematic.

.. list-table::
   :header-rows: 1
   :widths: 14 62 24

   * - Bench
     - Circuit
     - Figures
   * - column
     - ``benches/column_frame.spice`` with ``benches/frame_read.spice``: the four-pixel column with
       bias_ref, eight column_sense and the counter through kit buffers, started from ``.ic``
       memory and latch states, a real start pulse, one frame and four reads; post
       ``trip_check.py`` and ``benches/column_check.py column``. Pixels 0 and 1 start with the codes that they write at
       typical (0x55 and 0x2A), pixel 2 is dark and starts as at power-up (latch clear, memory
       0x7F), pixel 3 writes 0xAA.
     - ``bit_errors``, ``conversion_faults``, ``trip_lag_max_ns``
   * - transfer
     - ``benches/transfer_low.spice`` and ``transfer_bright.spice`` side by side
       (``benches/run_decks.py``): seven pixels each, bus held still, codes from trip times, a
       dark-end pixel at 55 or 220 fF after a sizing run (only the sizing pixel lit, stopped
       once its node crosses Vref); ``fit.py transfer``
     - ``fit_error_lsb``, ``range_ratio``, ``dark_code_low``, ``dark_code_bright``,
       ``gain_error_pct``, ``trip_lag_max_ns``
   * - model
     - ``model/bench.py``: ramp deck, comparator deck, two offset decks and the two transfer
       decks, side by side (tt only)
     - ``model_error_lsb`` and the model's terms
   * - fpn
     - ``benches/fpn.spice``: one pixel, six low-range currents in six frames, 30 mismatch samples;
       post ``trip_check.py`` and ``fit.py fpn``
     - ``gain``, ``trip_lag_max_ns``
   * - offset
     - ``benches/offset.spice``: comparator with its latch, DC sweep of the input, 50 mismatch
       samples
     - ``trip_offset_mv``
   * - tail
     - ``benches/tail.spice``: comparator tail operating point during a slow input ramp
     - ``tail_margin_mv``
   * - power
     - ``benches/power.spice``: one pixel at 1.0 nA in the low range, the bus buffers and a
       sixteenth of the column's bias branch, over one frame; post ``trip_check.py``
     - ``supply_current_ua``, ``trip_lag_max_ns``
   * - leakage
     - ``benches/leakage.spice``: drift of one node held at 0.67 V and one 10 mV below Vc, with
       the switches off, at 1.08 V and 1.32 V
     - ``node_leakage_pa``
   * - counter, sequencer
     - ``benches/counter.py``: the Icarus benches and reset tests of the counter and of the tile
       control (no corner)
     - ``failures``, ``unknown_outputs``
   * - counter_flow
     - ``flow/run.py``: the tile control through the stock OpenROAD flow, one thread (no corner)
     - ``route_violations``, ``setup_slack_ns``, ``hold_slack_ns``
   * - ratio (``pixel.toml``)
     - ``benches/ratio.spice``: the extracted pixel alone, two currents in each range, ratio from
       trip times; post ``trip_check.py`` and ``fit.py ratio``
     - ``range_ratio``, ``trip_lag_max_ns``
   * - release_step (``benches/extra.toml``, ``make release-step``, outside CI)
     - ``benches/release_step.spice``: two dark pixels, one in each range, on one bias line; the
       straight fall from 150 to 350 ns after the release carried back to the release
     - the release step of each range, and the node 10 ns after the release

The planted faults, each a patch under ``tests/faults/`` that signoff applies to a copy:

.. list-table::
   :header-rows: 1
   :widths: 26 50 24

   * - Fault
     - Slip
     - Caught by
   * - ``pair_length_slip``
     - the input pair's length typed as 0.48 um
     - ``trip_offset``
   * - ``bias_diode_width_slip``
     - the bias_ref diode typed 0.5 um wide, so every tail mirrors 4:1 and the model's comparator
       delay moves with it
     - ``power``
   * - ``counter_binary_last_code``
     - the counter's last code typed as binary 255, which is Gray(170)
     - ``counter_bench``
   * - ``sequencer_skips_last_column``
     - the tile control's last column typed as 14, so column 15 is never put on ``dout``
     - ``sequencer_bench``
   * - ``trip_via_missing`` (``pixel.toml``)
     - the via that carries trip to the logic left out
     - LVS
   * - ``tile_pixel_upside_down`` (``tile.toml``)
     - the pixel at row 7, column 7 placed upside down, so its rs and vdd bands miss its neighbours'
     - LVS of the tile

Simulator settings
------------------

Every deck runs with ``method=gear reltol=1e-4 chgtol=1e-16 klu``. With ngspice's default charge
tolerance (1e-14 C, more than the charge on most nodes here) the step control walked over the
pixel's trips and write pulses. At ss_cold the default sparse solver reordered its matrix at
nearly every step, and the KLU solver does not. The column and over-range decks
(``benches/frame_read.spice``) set ``xtrtol=7``, because ngspice cuts the truncation tolerance to 1
in any circuit with XSPICE devices, and hold the step to 5 ns, because longer steps taken back over
a clock edge stopped a deck at ss_cold. The trapezoidal rule took a quarter fewer time points
there, but stopped the deck with "timestep too small" on other currents, so these decks keep gear.
Looser truncation or charge tolerances moved trip times by up to 16 ns, lost bits or stopped the
deck (``doc/failures.rst``). The transfer decks hold the step to 10 ns, because a 50 ns step
stopped the bright deck at a trip at the slow cold crossing with passives bcs, and set
``trtol=1``, because with the default of 7 latches set without their comparators at ss_cold and
sf_cold. The model's ramp deck sets ``trtol=1`` for the same reason, after a bright pixel's latch
set without its trip at ss_cold on the square pixel. The ``fpn`` deck runs at a 20 ns step, which gave trip times within 0.31 ns of a 10 ns
step.

Trip check
----------

A rejected time step restarts from its own solution, so a latch can keep the state of a step that
overran its trip and give a code with no trip behind it. Every deck that converts (both transfer
decks, the column and over-range decks, ``fpn``, ``power``, ``ratio`` and the model's ramp deck)
includes ``benches/trip_check.spice`` after its own control block. For each latch and frame it
prints when the comparator's ``trip`` output passed a quarter of vdd, when q passed half of vdd,
and the node's mean slope from the release to Vref. ``benches/trip_check.py`` (the post script of
the deck benches, and called by ``run_decks.py`` and the model bench) fails the run when a latch
set before ``trip``, without it, never set after it, or lagged it by more than 5 ns or the time
the node takes to fall 2 mV at its slope, whichever is longer. The slope term keeps the check
valid at slow ramps, where ``trip`` itself moves slowly. It prints each lag and
``trip_lag_max_ns``. ``trip`` is watched rather than the pair output, which at sf_cold never
reaches half the supply.

Settings are shown over drawn cases, not only on a deck's own currents. ``make column-sweep`` runs
twelve one-frame column decks with currents drawn log-uniformly over each range and start memories
and latch states from a fixed seed, and ``make transfer-sweep`` runs the transfer decks with their
currents moved by drawn factors at ss_cold and sf_cold, each with the trip check
(``benches/column_sweep.py``, results in ``doc/recorded_runs.rst``).
