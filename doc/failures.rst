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

Range ratio at fs_hot
---------------------
The ``transfer`` bench gave a range ratio of 3.770 at fs_hot, against 3.929 at tt. The
``input_charge`` deck showed the cause: the comparator's input charge over the 1.0 to 0.6 V swing
was 18.85 fF at fs_hot against 16.14 fF at tt, while the bright range's gate capacitor moved by
only 1.7% (48.44 against 47.62 fF). With the input at Vc the wide pair (12u/0.6u) put its source
about 0.25 V below the input, and the load's diode put M1's drain one Vsg below vdd, so at 1.08 V
and 85 C M1 had 10 mV of Vds (``pair_headroom`` deck) and ran linear over the top of the swing.
The pair is now 1.5u/4.8u, the same gate area, which gives M1 155 mV at fs_hot, 135 mV at ss_cold
and 278 mV at tt. The release step below was compensated in the same change, and the cmim unit
and the gate capacitor were re-centred. The ``ratio`` deck now gives 3.89 to 4.05 over the five
corners and 3.94 to 4.09 at the six crossings, and the ``transfer`` bench 3.900 (fs_hot) to 4.053
(ss_cold), all on the schematic. The input charge still rises at fs_hot, so fs_hot stays the low
end of the ratio.

Release step of 3 to 6 mV
-------------------------
The 0.5 um reset switch left 4.4 mV (tt) to 5.6 mV (ff_hot) on the node when it opened, which
lengthens the low-range ramp four times as much as the bright one (``sense_corners`` deck). A
dummy pmos with source and drain on the node now turns on one inverter delay after the switch
opens and takes the charge back. The first dummy (0.15u/0.22u) overshot to -1.7 mV at tt. At
0.15u/0.15u the step in the low range is -0.41 mV at tt, -0.48 at ss_cold, -0.18 at ff_hot, -0.35
at fs_hot and +0.07 at sf_cold.

Over-range trip after the first count
-------------------------------------
With the long pair the over-range pixel (1.2 uA) tripped even later: in a one-pixel deck with the
bus held still (run at tt, ss_cold and ff_hot, not kept) q rose 45.8, 51.4 and 57.4 ns after the
release, after shrinking the gain stage's pmos from 4u/1u to 1u/1u. The bus takes Gray(1) 50 ns
after the release. The node falls 0.4 V in about 17 ns there, but the pair's common source must
follow it down before M2 turns on, and the 500 nA tail slews that node at about 12 mV/ns. The tail
now mirrors 2:1 from the bias diode (1 uA), which puts q at 37.7, 35.9 and 39.4 ns. The doubled
tail raised the comparator's input charge by about 2 fF at every corner, so the bright range was
re-centred again, and it raised the supply current at 1 nA from 0.62 to 0.95 uA at tt (``power``).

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

Over-range pixel on the extracted layout
----------------------------------------
On the extracted pixel the comparator is slower than on the schematic: in the one-pixel deck with
the bus held still, q rises 44.0 ns after the release at tt, 45.8 at ss_cold, 42.6 at ff_hot, 43.3
at sf_cold and 45.2 at fs_hot, against 35.9 to 39.4 ns on the schematic. The write pulse that
follows lasts 5.5 to 9 ns, so it ends at or after the first count at 50 ns. The one-frame
``overrange`` deck reads Gray 1 from the 1.2 uA pixels at tt, ss_cold, sf_cold and fs_hot, and
Gray 0 at ff_hot. The 0.3 nA pixels read Gray(255) from both start states at all five corners.
This is the third recorded attempt (first comparator, 44 ns on the schematic; smaller stage-two
gate; doubled tail), so the miss stays listed in ``signoff/pending`` with its best figure. The
next step would be a tail boosted for the first 100 ns after the release, or a faster trip path
beside the pair, both larger changes than this one.

Range ratio of the first drawn pixel
------------------------------------
The first extracted pixel gave a range ratio of 3.691 (fs_hot) to 3.834 (ss_cold) in the
``ratio`` bench of ``signoff/pixel.toml``, and a low-range node of 59.7 fF at tt against 47.8 fF
on the schematic. The schematic's wire estimate was 2 fF, but the drawn node carried 11.8 fF of
wiring (8.1 fF of it to vss: the node's route under the Metal5 plane, the shields over the pair
and the switch strip, the plates' fringe). The low-range node would also have put the fitted gain
about 19% high at typical. The cmim unit went to the kit's 2 um minimum, the node's route and
shields were redrawn (10.1 fF of wiring, every column line still under 0.007 fF of coupling) and
the gate capacitor grew to 23u/2.08u. The extracted pixel now gives 3.905 to 4.046 over the five
corners (``signoff run signoff/pixel.toml``) with a 50.6 fF node at tt.

Preset write at sf_cold on the drawn pixel
------------------------------------------
In the first clean-clone CI run with the drawn pixel, the ``column`` bench read 3 bit errors at
sf_cold. The dark pixel of ``frame_a``, which starts as at power-up with its memory at 0x7F and
never trips, read Gray 0xB1 instead of Gray(255) = 0x80: the start pulse's preset left bits 0, 4
and 5 at 1. Its q never rose above 7 mV, so no trip write was involved. The other pixels' trip
writes masked any such miss, and the old over-range deck started its dark pixels at 0x00, which
needs no 1-to-0 write. The extracted write lines carry about 30 fF each against the 5 fF
estimate, and the start pulse was 6.2 ns at sf_cold on the extracted latch, which was not enough
to pull seven bits from 1 to 0 through the slow nmos pass gates. Since the bus holds Gray(255)
for 50 ns after ``st_int`` rises, the start detector's gate capacitor is now 1.5 um long instead
of 1 um (the trip detector's stays), which gives a start pulse of 7.6 to 9.8 ns at ff_hot,
sf_cold and ss_cold on the schematic latch (``unit_latch``).
The rerun of ``column`` at sf_cold on the present design (``signoff sim signoff/nenpix.toml
column --corner sf_cold``) reads 0 bit errors and 0 conversion faults.

Model leakage taken at the top of the swing
-------------------------------------------
The first model bench took each range's leakage from a dark pixel that sits at Vc, and its
capacitance and release time from two lit pixels. At tt that gave 9.4 pA (low) and 18.3 pA
(bright) of leakage and release times of -2 ns and -80 ns, which no switch can have. The leakage
falls along the swing (the comparator pair's gate current is 6.8 pA with its input at 1.0 V and
2.0 pA at 0.6 V, on the leaf comparator at tt), so the dark pixel overstated it. The ramp deck now
has three lit pixels a range, and the model takes the swing's mean leakage as the value that puts
the three crossings on one curve (7.9 pA low, 4.9 pA bright at tt). The low range's release time
is then 0.9 ns. The bright range's stays at -74 ns, because its photodiode node leads the added
capacitor through the range switch, and the model names it as the range switch's lag. The model
error over the transfer sweep went from 1 LSB to 0 at tt (``signoff sim signoff/nenpix.toml model
--corner tt``).

Stage-one gain of the noise estimate
------------------------------------
The first noise deck read the comparator's stage-one gain as the square root of the ratio of the
output and input noise spectra, and got 6.4 against 40 from an AC run of the same operating point.
ngspice gives those spectra in V/sqrt(Hz), so their ratio is the gain itself. The deck now takes
the plain ratio, and the input-referred estimate is 129 uV rather than 0.82 mV.

Sense-node leakage at the top of the swing
------------------------------------------
The ``leakage`` bench held its node only at 0.67 V, where the reset switch's drain voltage is
largest. The model bench showed a larger leakage near Vc, from the comparator pair's gate current.
The bench now holds a second node 10 mV below Vc and reports the worse of the two. At ff_hot it
reads 28.0 pA at 1.08 V and 30.9 pA at 1.32 V (top of the swing; 3.1 and 12.6 pA at 0.67 V), and
8.9 pA at tt. The stretch row (5 pA) is missed by more than before, and the plan's 20 pA budget is
missed at ff_hot. The binding rows hold, because the fit absorbs a leakage that follows the node:
the transfer, dark-code and range-ratio rows are met at every corner. A smaller pair gate would
cut the current but raise the offset, which is the larger term of the gain spread, so the pair is
left as it is and the stretch row stays missed.

Model ramp deck at ss_cold
--------------------------
The first ramp deck of the model ran for 17.5 us. At ss_cold, with the passives wcs, the 1.2 nA
pixel of the low range trips after that, so the deck's measure failed and the bench stopped
(``signoff sim signoff/nenpix.toml model --corner ss_cold``). The deck now runs for 20 us.

Release step on the extracted pixel
-----------------------------------
The dummy switch brought the release step of the schematic sense node to -0.4 mV at tt
(``sense_corners``). The model bench's dark pixels on the extracted pixel read +1.70 mV (low
range) at tt and +2.14 mV at ff_hot, above the plan's 1 mV budget.

The drawing was not the cause. A one-pixel deck that releases a 0.3 nA node and reads it 10 ns
after ``st_int`` falls gave +1.27 mV on the extracted pixel and +1.12 mV on the schematic pixel at
tt. Removing the extracted coupling from pd to ``rst_b``, the dummy's gate, ``en``, ``d1``,
``out`` and the tail moved the step by at most 0.2 mV (upwards), giving the dummy the schematic's
junction areas moved it by 0.01 mV, and tying the comparator's ``en`` high or slowing the dummy's
inverter fourfold moved it by less than 0.02 mV. The -0.4 mV of ``sense_corners`` was read
2.5 ns after the release of a 12 nA node, which had fallen 0.6 mV by then, with the reset drive
from an ideal source. The dummy was therefore too small for the pixel as a whole.

The dummy is now 0.22 um long (was 0.15 um). On the extracted tall pixel the same deck gave
-0.03 mV at tt, -0.09 at ss_cold, +0.09 at ff_hot, +0.16 at sf_cold and +0.06 at fs_hot (against
+0.90 to +1.67 mV before), and the model bench +0.31 mV at tt and +0.44 mV at ff_hot
(``signoff sim signoff/nenpix.toml model``). The figures of the square pixel are in
``doc/layout.rst``.

st_int over the sense node in the square pixel
----------------------------------------------
The first square pixel ran st_int's Metal4 line over the sense node, next to vbn's with nothing
between them, and its Metal2 track to the latch over the top of the sense node. st_int and vbn
coupled 0.59 fF over the pitch. In the ``release_step`` deck (``make release-step``) the fall of
st_int pulled vbn down 9 mV, the tail rose 15 mV and the released node stood 7.6 mV above Vc
after 10 ns at tt (5.2 to 8.3 mV over the five corners), falling back over about 100 ns. In a
tile every pixel of a column releases together, so the column's vbn takes the same kick.

Trading st_int's place with vc cut that coupling to 0.040 fF, but st_int still coupled 0.26 fF
to the bright range's added node, half through its line and half through its track, and 6.2 fF
to the range line beside it. With the dummy sized for the low range, the bright range's step
carried back from the dark fall was -1.46 mV at tt (low range -0.22 mV). With st_int's line at
4.7, 7.1 or 11.0 um, or with the tracks reordered, 0.19 to 0.35 fF to the added node remained.
Beyond the sense node, at 18.2 and 18.8 um, the added node lost it, but st_int coupled 1.2 to
1.8 fF to vref, and the low-range node stood 1.9 mV high 10 ns after the release.

st_int now runs in the logic's lane (21.73 um), between the rs and vdd pads and g0, and meets
the latch's pin through a Metal2 jog under the range inverter. Its coupling to the added node is
0.007 fF, to pd, vbn and vc below what Magic reports, and the release step at tt is +0.04 mV in
the low range and +0.02 mV in the bright one. It now lies beside g0 (6.0 fF), a driven digital
line.

Left neighbour's bit line across the edge
-----------------------------------------
In the first 3 by 3 extraction (``make coupling``) the left neighbour's bl7 coupled 0.036 fF to
the centre pixel's pd, through the Metal5 lane that carries pd up beside the comparator, and the
neighbour's latch nodes up to 0.009 fF each. A vss Metal5 strip over the edge line beside the
lane cut bl7 to 0.0064 fF and the latch nodes below 0.005 fF. A strip 0.6 um wide, 0.3 um from
the lane, did the same but added 2.0 fF to the node's wiring; the strip is 0.2 um wide over the
edge line, 0.9 um from the lane, and adds 0.4 fF.

Antenna rule on the range gates
-------------------------------
The kit's antenna deck (``make antenna``) found 3072 violations in the first tile, all of rule
Ant.b (Metal4 and up) on the three range gates of every pixel, worst ratio 316 against 200. range
now lands on a short Metal4 stub beside its line and reaches the line through Metal5 above the
sense node, so the long column line joins the gates only once Metal5 is made. The tile has no
violation. On a copy of the deck with a lowered limit the worst range gate reads 180 against
200.

Model ramp deck at ss_cold on the square pixel
----------------------------------------------
At ss_cold the model bench stopped on its own trip check: in the ramp deck the 5 nA bright
pixel's latch set at 16.948 us without its comparator's trip (``signoff sim signoff/nenpix.toml
model --corner ss_cold``). The ramp deck ran at the default trtol of 7, as the transfer decks did
when they showed the same fault. It now sets ``trtol=1``, as they do.

Ratio deck at the slow cold crossing with passives bcs
------------------------------------------------------
On the square pixel the ``ratio`` deck (``make crossings``) stopped at ss, -20 C, 1.08 V with
passives bcs with "timestep too small" (trouble with vc) at 13.34 us, near the low-range trips.
It ran at a 50 ns step, the setting that had stopped the bright transfer deck at the same corner.
Held to 10 ns, as the transfer decks are, it ran through (ratio 3.936) and gave the five
signed-off corners again in ``signoff run signoff/pixel.toml``.

CPU of the column deck
----------------------
The column's two one-frame decks took 1191 to 1316 s of CPU each, 210 CPU minutes a run, two
thirds of CI. They are now one deck a corner (``benches/column_frame.spice``): two pixels start
with the code that they write at typical (0x55 and 0x2A), so the preset and the trip write every
bit of the column both ways in one frame. At tt with the present settings the deck takes 42,898
time points (33,577 accepted) and 128,361 Newton iterations, 3.0 a point, and 1738 s of CPU beside
eight to eleven other runs. Counting costs 1,170 accepted points a microsecond (117 a count):
about 80 in the nanosecond after each bus edge, where the ``dac_bridge`` breakpoints restart the
step at 0.5 ps, and about 30 over the rest of the period, where floating nodes recover from the
edge's coupling (the bit lines under their keepers by up to 68 mV, the read stacks' middle nodes
and the memories' feedback nodes by 6 to 8 mV). Each trip adds about 350 points, the start about
500 and the four reads about 700. Device evaluation is 87 % of the time. Each change below was
run on the whole deck and compared with the present settings (``method=gear``, ``chgtol=1e-16``,
``xtrtol=7``, 5 ns step limit), which read every code right at every corner:

- Truncation tolerance. ``xtrtol`` of 50, 100 and 200 with a 20 ns step limit cut the points to
  22,700, 18,272 and 14,059 at tt. The codes stayed the same at 50 and 100, but the trip times
  moved by up to 6.4 ns and 4.3 ns. At 200 the dark pixel's preset lost bit 7 (it read 0x00), and
  at 100 the deck stopped with "timestep too small" at the 0x55 pixel's trip at ss_cold
  (10.65 us) and sf_cold (10.33 us). None is adopted.
- Charge tolerance. With ``chgtol=1e-15`` and ``xtrtol`` of 50 the codes were wrong at tt (0x57
  for 0x55, 0xA8 for 0x2A, 0x82 for the preset), and with ``xtrtol`` of 20 the deck stopped at the
  first trip. With ``chgtol=1e-15``, ``xtrtol=7`` and a 20 ns step limit the codes were the same
  at all five corners and the points fell to 25,307 to 26,918, but the 0xAA pixel tripped 15.8 ns
  early at ff_hot (the others within 0.6 ns). Not adopted.
- Precharge held on through the frame, which holds the bit lines: 3,648 points against 3,623 in the
  first 2 us. Device bypass: no change, because the kit's PSP devices are not bypassed.
- Trapezoidal integration, with the other settings as they were: the same codes at all five
  corners, every trip time within 0.24 ns, and 30,499 to 32,970 points against 40,141 to 44,021.
  Adopted for the column and over-range decks.

With trapezoidal integration the deck takes 1568 to 1655 s of CPU a corner beside eleven other
runs on 8 cores, so the column is still about two thirds of CI and each deck is over the 10 minutes
allowed for one simulation. The CPU table in the README gives the figures of the clean-clone runs.

The column deck prints its time with ``rusage time``, whose "Total analysis time" is the run's
elapsed time, not its CPU: the ``fpn`` deck run on one core beside a busy loop printed 44.5 s of
analysis time against 22.8 s of user time (``/usr/bin/time``). The column figures read from that
line (those of the clean-clone runs and the ones below) are therefore upper bounds on the CPU when
other runs share the cores. Timed with ``/usr/bin/time`` around ``signoff sim`` at the five corners
side by side with the ten transfer decks on 8 cores, the deck took 416 to 437 s of CPU while it
printed 534 to 560 s of analysis time. A later session ran the same deck at the four other
corners beside nine runs on 8 cores, with 466 to 493 s of analysis time, against 1073 to 1382 s
for the same deck in the clean-clone runs of commit 930fe5a, and the transfer decks, whose figure
is the CPU of the reaped process, took 166 to 187 s against 386 to 441 s there. The CPU of a deck
moves by a factor of two and more with what else the machine runs, so the figures of one session
are not those of another. A step limit of 20 ns instead of 5 ns, run beside it, gave the same
codes and read levels at all five corners, trip times within 0.35 ns, 5 to 7 % fewer time points
(28,888 to 30,895 against 30,499 to 32,970) and 457 to 478 s of analysis time. It is not adopted:
the gain is within the spread of the figures.

False latch sets and "timestep too small" at the slow cold corners
------------------------------------------------------------------
The transfer decks are held to a 10 ns step since the bright deck stopped with "timestep too
small" (trouble with vbn) at ss, -20 C, 1.08 V with passives bcs. The hold is not a fix. The bright
deck with the present cells at the same crossing also stopped at a 10 ns step (1.81 us, trouble
with vc) when its bench capacitor was set directly. With ngspice's debug output the solution is NaN
at every retry, down to a step of 1.25e-20 s and 50 Newton iterations a retry, so the named node
is only the first NaN in the node list. As read in ngspice's source, the OSDI devices (every PSP
transistor and the rhigh resistor) are evaluated at the last Newton iterate, which is not restored
after a rejected step, so each retry starts from the failed one.

The same restart sets latches early. In the present transfer decks at sf_cold the latches of the
1.644 nA and 6.629 nA pixels set 7 and 11.5 ns before their comparators tripped, the first within
one 0.7 ns step with its comparator output at 2 mV. Both codes came out right. With a 20 ns step
four of the fourteen pixels at ss_cold set 10 to 18 ns early, and in a 50 ns run at ss_cold_bcs two
latches set at once and gave a dark code of 196 instead of 226, with no error. A check that fails a
run whose latch does not set within 20 ns after its comparator output passes a quarter of vdd
catches these (tried on the transfer, fpn and ramp decks). It is not in CI yet, because with it the
transfer bench fails at sf_cold, and it stands in ``signoff/pending``. The same runs cut the
transfer decks' sizing runs short (stopped once the sizing pixel's node crosses Vref, with only
that pixel lit in the bright range), which saved 17 to 22 % of each deck's time points with the
same codes at the five corners and ss_cold_bcs, and ran ``fpn`` at a 20 ns step (trips within
0.31 ns of the 10 ns deck on five samples, sigma/mean 0.0064646 against 0.0064639 over 30). The
runs also showed 1.84 fF from en to vbn in the drawn pixel, so vbn dips 6 to 18 mV at each trip at
ss_cold, which the schematic (where a trip no longer kicks vbn) does not show.

Both cuts are now adopted, with only the sizing pixel lit in both ranges. Against the decks before
(``signoff sim`` of both at each corner, side by side, on copies of the decks that also printed
each comparator output's crossing of half the supply beside the latch's): the same fourteen codes at all five corners; every lit pixel's latch
within 0.01 ns, but one; the sizing capacitance within 0.02 % (50.436 against 50.446 fF at tt), so
the dark-end pixels, whose bench capacitor it sets, moved by up to 4.0 ns (low) and 1.5 ns
(bright). The one is the 6.629 nA pixel at sf_cold, whose latch the old deck set 11.5 ns before its
comparator tripped and the new one 0.6 ns after; the new deck's 1.644 nA pixel at sf_cold still
sets without its comparator output reaching half the supply. The decks took 1,330 to 1,906 time
points fewer (17 to 22 %) and 123 to 144 s of CPU against 166 to 187 s, beside about twenty other
runs on 8 cores. The ``fpn`` deck at 20 ns
gave 0.0064646 again over 30 samples at tt, one sample taking 20.5 s of CPU against 26.2 s.

Two further cuts failed. Trapezoidal integration in the transfer decks, with the sizing cut, took
112 to 130 s of CPU with the same codes, but set latches early where gear had not: the 18.21 nA
pixel at tt 9.1 ns early, with its comparator output never reaching half the supply, and three
pixels at sf_cold 4.8 to 9.5 ns before their comparators. Trapezoidal integration with
``xtrtol=7`` in the ``power`` deck gave 1.0427 uA against 1.0674 uA at tt, the bus buffers' part
0.2458 against 0.2704 uA, with the pixel's own part the same (0.7657 against 0.7658 uA). Neither
is adopted.

Latches set without their comparators
-------------------------------------
The transfer decks' codes came from the rise of q alone, so a latch that set in a rejected step's
state gave a right-looking code. Probed at sf_cold in ``transfer_low.spice``, the 1.644 nA pixel's q
crossed half the supply at 12.5412 us while its comparator output ``trip`` never left 0 V, and q
went from 0 to 0.84 V in one 0.70 ns step after a 6.9 ns one. As read in ngspice 45's source, a
rejected step only moves time back and shrinks the step, and the retry starts from the rejected
solution, because the OSDI loader evaluates the kit's devices at the last Newton iterate. A
bistable latch can therefore keep the state of a step that overran its trip, and the truncation
test accepts the jump once the step is small. The pair output ``out`` is no witness: at sf_cold it
never reaches half the supply.

Every deck that converts now ends with ``benches/trip_check.spice``, which prints for each latch
when ``trip`` passed a quarter of vdd, when q passed half of vdd and the node's mean slope, and
``benches/trip_check.py`` fails the run unless q rose after ``trip``, within 5 ns or the time the
node takes to fall 2 mV at its slope, whichever is longer. Genuine sets lag ``trip`` by 0.6 to
1.5 ns at every corner. With the check, the transfer bench at the present settings failed at
sf_cold on the pixel above and passed at the other four corners (``signoff sim`` at each corner).
Two settings were run at all five corners:

- ``vntol=1e-7 abstol=1e-13``, which had cleared the sf_cold low deck in a probe, set the 6.629 nA
  latch of the bright deck 7.9 ns before its comparator at ss_cold, and the 10.99 nA latch at
  sf_cold with no trip at all. Not adopted.
- ``trtol=1`` set no latch early in any of the ten decks, with every code the same as before at
  every corner (sf_cold included), and lags of 0.7 to 1.4 ns. It takes 9,092 to 10,303 time points
  a deck against 6,343 to 7,081, about 45 % more. Adopted in both transfer decks.

Column deck stopped on other currents
-------------------------------------
The column deck integrated with the trapezoidal rule and ``xtrtol=7``, both chosen on its own four
currents. With four other currents in the low range and other start memories it stopped at tt
with "Timestep too small; time = 2.17002e-05, timestep = 6.25e-21: cause unrecorded", 0.2 ns after
the clock edge at 21.70 us, with all four pixels tripped and holding. Removing either setting let
that frame run through with 0 bit errors. The trapezoidal rule has no damping, and the counter's
bus edges are the stiffest events in the deck. The column and over-range decks now use gear with
``xtrtol=7``, as the column deck did before it was sped up, and the setting is shown over a seeded
sweep of currents and start states (``make column-sweep``, ``doc/recorded_runs.rst``).
