Design failures
===============

Each note gives what failed, its cause and the fix. Figures are from the schematic, at the corner
named, from ``signoff sim`` runs of the bench named.

Comparator input charge at ss_cold
----------------------------------
The first comparator had a narrow mirror load (W/L 2u/4u). Its input charge over the 1.0 to 0.6 V
swing was 19.9 fF at tt, 31.1 fF at ss_cold and 17.6 fF at ff_hot (``input_charge`` bench), and a
depletion nmos gate capacitor cannot follow that, so the range ratio fell to about 3.5 at ss_cold.
The cause is the diode of the load: at 1.08 V it sits about 0.55 V below vdd, below the pair's
source with the input at Vc, so M1 runs linear over the top of the swing and its channel charge
joins the input. The load was widened to 16u/1u, which keeps the diode above the pair's source.
The input charge is now 16.1, 16.3 and 16.3 fF at the three corners.

Trip point of the first gain stage
----------------------------------
A plain inverter after the mirror output tripped 9 to 20 mV away from Vref, because the mirror
output balances near vdd less the load's Vsg and not at the inverter's threshold. The gain stage is
now a pmos that copies the load with a current sink that copies the tail, so it switches where the
mirror balances. The systematic offset is now 0.5 mV at tt, ss_cold and ff_hot.

Sense-node leakage at ff, 85 C, 1.08 V
--------------------------------------
With minimum-length reset and range switches the node leaked 146 pA at ff_hot and 1.08 V
(``leakage`` bench), against 20 pA budgeted for the binding rows. An off switch's gate is only
80 mV above Vc there. The reset switch was lengthened to 0.5 um and the range switch, which never
toggles within a frame, to 2 um. The leakage is now 13.8 pA at 1.08 V and 3.2 pA at 1.32 V. The
stretch row (5 pA) is still missed at 1.08 V, and the longer reset switch raised the release step
to about 4 mV in the low range.

Trip pulse cut before the latch set
-----------------------------------
In one mismatch sample of the ``fpn`` bench the latch output hung at 0.57 V after a trip. The latch
output cut the comparator bias at once, so the trip pulse ended while the latch was still
regenerating. ``en`` now falls with the delayed q of the trip edge detector, about 5 ns later, and
the reset switch drive uses the same delayed q.

Bias line kicked by every trip
------------------------------
The first cut-off switched the tail's gate between vbn and ground. Every trip and every start then
pulled charge from the shared vbn line, which moves the tail current of every other pixel of the
column. The cut-off switch now sits in the source of the tail and of the stage-two sink, and
bias_ref carries a replica of that switch under its diode.

Timestep too small at trips and write pulses
--------------------------------------------
About one run in five of the ``fpn`` bench (30 mismatch samples at tt) stopped with "timestep too
small", always at a trip or 4 ns after a start edge, where a slow ramp crosses an inverter and sets
a latch. Tighter Newton tolerances, trapezoidal or first-order integration, a smaller gmin, more
iterations and a 2 ns step limit each left three to eight of the 30 runs failing. The cause is
ngspice's default charge tolerance of 1e-14 C, which is larger than the charge on most nodes of the
pixel, so the truncation-error control accepted steps that jumped over these edges. With
``chgtol=1e-16`` none of the 30 runs failed, and the step is still set by the edges alone. The
option is set for every deck in the configurations.

Co-simulation time reversal
---------------------------
With the tighter charge tolerance the analog solver steps back after some clock edges, and the
Icarus shim of ``d_cosim`` printed each step back of more than one time unit as an error, which
voids the run. The counter now runs as a two-state Verilator model through a wrapper with one
input vector and one output vector (``benches/gray_cosim.v``). That model only evaluates on input
changes and does not track time, so a step back costs nothing. The clock is a logic clock
(``d_osc``) feeding the counter directly, which also removed two breakpoints per clock period from
every deck that runs the bus.

Dark-end capacitance measured under the range switch's lag
----------------------------------------------------------
The transfer bench first sized the bench capacitor of the bright dark-end pixel from the 50 nA
pixel. At that current the long range switch lets the added capacitance lag the node, so the
measured node capacitance was 186.8 fF against about 191 fF at 16 nA (``sense_corners`` bench), and
the dark-end pixel was raised to about 226 fF rather than 220 fF. It read code 231 at tt. The
capacitance is now measured on the 18 nA pixel.

Matrix reordering at ss_cold
----------------------------
In the first whole CI run the ``transfer`` bench at ss_cold did not finish in 40 minutes (it takes
12 at tt), and the ``column`` bench at ss_cold stopped at 22.5 us with "timestep too small", 110 ns
after a trip. A 0.2 us cut of the transfer deck at ss_cold spent 66 of its 95 seconds in matrix
factoring and 20 in reordering: at the slow cold corner the off devices conduct so little that the
default sparse solver meets pivots under its tolerance and reorders the matrix again and again. The
same cut took 5 seconds with the KLU solver and 6 with a pivot tolerance of 1e-20. Every deck now
runs with ``klu``. The transfer bench at ss_cold then finishes in 7 minutes, and at tt it gives the
same codes and fit as before, to the printed digit.

Over-range pixel reads 1, not 0
-------------------------------
The ``overrange`` bench reads Gray 1 from the pixels at 1.2 uA at all five corners; the pixels at
0.3 nA read 255 from both start states, as they should. In a one-pixel cut of the transfer deck at
1.2 uA (bus held still, run at tt, ss_cold and ff_hot and not kept) the node crosses Vref 14 ns
after the release, but the comparator trips 44 ns later at tt (53 ns at ss_cold, 35 ns at ff_hot),
so the write falls after the first count at 50 ns. Before the crossing ``out`` sits at vdd, because
the input pair's vref side is off, and the 500 nA tail must then slew ``out`` (estimated at about
60 fF, most of it the gate of M6) down by about 400 mV at tt before stage two moves. The same slew
gives every trip time its offset of about 0.15 us after the release in the column at tt, which the
fit absorbs. Open: the comparator needs a limited swing on ``out`` or a smaller stage-two gate, to
trip within about 20 ns of a large step. The miss is listed in ``signoff/pending``.

Column deck stopped at a bus edge at ss_cold
--------------------------------------------
The first one-frame column decks (``column`` bench, ``benches/column_frames.py``) ran with a 100 ns
step limit. At ss_cold ``frame_b`` stopped with "timestep too small" (cause unrecorded, step
1.25e-19 s) 0.2 ns after a clock edge, where the counter's outputs change: at 20.80 us with
``xtrtol=7`` and at 15.70 us with the trtol of 1 that ngspice sets for circuits with XSPICE devices.
The logs hold 28 and 41 "XSPICE time is behind vtime" reports from ``d_cosim``, each a step of up to
30 ns taken back behind a clock edge that the counter had already seen. We take these long steps
over clock edges to be the cause. With a 5 ns step limit the same deck ran through at ss_cold with
four such reports of 1 to 2 ns, read all four codes right and took 636 s of CPU. The decks now run
with a 5 ns step limit.
