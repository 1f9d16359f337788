Recorded runs
=============

These runs are made by ``make`` targets outside CI, with the configuration ``benches/extra.toml``,
which includes the sign-off configuration, so the pixel in them is the extracted one. Leaf-cell
decks (sense_corners, input_charge, pair_headroom, tail, units) simulate the schematic blocks,
which have no wiring on the node, so their capacitances and ratios read lower and higher than the
extracted pixel's. Each row names the run that made it.

The runs in the first table were made on the square pixel at the drawing of 0e2c992. Those in the
second table were made on the tall pixel drawn before (21.0 by 64.8 um) and were not run again.

.. list-table::
   :header-rows: 1
   :widths: 26 16 58

   * - Run
     - Corners
     - Result
   * - ``signoff sim ... model`` (extracted square pixel, leaf comparator)
     - ss_cold, fs_hot, sf_cold, ff_hot
     - ``model_error_lsb`` 1, 0, 1, 1; node 52.14 and 207.56 fF (ss_cold), 53.85 and 206.29 fF (fs_hot), 50.49 and 201.98 fF (sf_cold), 50.62 and 197.96 fF (ff_hot); release step +0.35, +0.39, +0.66, +0.53 mV (low) and +0.25, +0.28, +0.33, +0.34 mV (bright); offset sigma 2.36, 2.35, 2.36, 2.33 mV; latches set 0.6 to 1.4 ns after their comparators
   * - ``make release-step`` (extracted square pixel)
     - all five
     - low range +0.04 (tt), -0.01 (ss_cold), +0.15 (ff_hot), +0.25 (sf_cold), +0.12 mV (fs_hot); bright range +0.02, +0.00, +0.04, +0.09, -0.01 mV
   * - ``make crossings``, transfer (extracted square pixel)
     - ss_cold, ss_cold_1v32, ff_hot_1v08, ff_cold_1v32, ff_hot_wcs, ss_cold_bcs
     - range ratio 4.010, 4.041, 3.940, 4.105, 4.057, 3.947; dark code low 221, 221, 221, 220, 219, 221; dark code bright 226, 227, 225, 224, 225, 226; fit error at most 0.77 LSB (ff_hot_1v08); latches set at most 1.4 ns after their comparators. The gain error is 6.4 % at ff_hot_wcs, where the gain row, which holds at typical only, does not apply
   * - ``make crossings``, ratio (extracted square pixel)
     - same six
     - 4.008, 4.036, 3.927, 4.070, 4.036 and, after the deck's step was held to 10 ns, 3.936 at ss_cold_bcs. With the 50 ns step the deck stopped there with "timestep too small" (``doc/failures.rst``), which ``make crossings`` reported as a failed run
   * - ``make crossings``, sense_corners, input_charge, pair_headroom, tail, units (schematic leaf cells)
     - same six
     - release step of the leaf sense node -1.74, -2.47, -1.58, -2.15, -2.10, -1.82 mV, read 2.5 ns after the release of a 12 nA node with the reset drive from an ideal source (0.6 mV of it is the ramp); the dummy is sized on the whole pixel, whose figures are above. Input charge 16.5, 15.7, 17.2, 15.3, 16.6, 16.5 fF; M1's Vds with the input at Vc 135, 368, 203, 385, 436, 135 mV; tail margin 120.9 mV (ss) and 165.9 mV (ff); latch, memory and readout decks 0 errors, write pulses 3.6 to 7.1 ns
   * - ``make crossings``, leakage (extracted square pixel)
     - same six
     - node leakage near Vc 2.9 pA (ss) to 31.5 pA (ff, 85 C, 1.32 V); the stretch row stays missed
   * - ``make overrange`` (extracted square pixel)
     - all five
     - as on the tall pixel: 0.3 nA pixels read Gray(255) from both starts at every corner; 1.2 uA pixels read Gray 1 at tt, ss_cold, sf_cold and fs_hot and Gray 0 at ff_hot (listed in ``signoff/pending``); latches set at most 0.76 ns after their comparators

The crossings are ss (-20 C) at 1.08 V with passives wcs (the signed-off ss_cold) and at 1.32 V,
ff (85 C, 1.08 V, passives bcs), ff (-20 C, 1.32 V), ff (85 C, 1.32 V) with passives wcs and ss
(-20 C, 1.08 V) with passives bcs.

.. list-table::
   :header-rows: 1
   :widths: 26 16 58

   * - Run
     - Corners
     - Result
   * - ``make crossings``, transfer (extracted)
     - ss_cold, ss_cold_1v32, ff_hot_1v08, ff_cold_1v32, ff_hot_wcs, ss_cold_bcs
     - range ratio 4.057, 4.094, 3.978, 4.116, 4.089, 3.972; dark code low 221, 221, 221, 220, 219, 221; dark code bright 226, 227, 226, 224, 225, 226; fit error at most 0.69 LSB
   * - ``make crossings``, ratio (extracted)
     - same six
     - 4.046, 4.036, 3.962, 4.108, 4.070, 3.976
   * - ``make crossings``, pair_headroom (schematic)
     - same six
     - M1's Vds with the input at Vc: 135, 368, 203, 385, 436, 135 mV
   * - ``make crossings``, sense_corners (schematic)
     - same six
     - release step in the low range -0.51, -1.11, +0.47, -0.26, -0.15, -0.52 mV; the 1 mV own budget is missed by 0.11 mV at ss, -20 C, 1.32 V
   * - ``make crossings``, input_charge (schematic)
     - same six
     - comparator input charge 16.5, 15.7, 17.2, 15.3, 16.6, 16.5 fF
   * - ``make crossings``, tail (schematic)
     - same six
     - the row fixes 1.08 V and -20 C, so only process and passives vary: 120.9 mV (ss), 165.9 mV (ff)
   * - ``make crossings``, units (schematic)
     - same six
     - latch, memory and readout decks read 0 errors; write pulses 3.5 to 7.1 ns, before the start detector's capacitor was lengthened (the start pulse is now 7.6 to 9.8 ns at ff_hot, sf_cold and ss_cold)
   * - ``make crossings``, leakage (extracted)
     - same six
     - node leakage 1.4 to 13.6 pA at 1.08 V and 1.32 V, the most at ff, 85 C, 1.32 V with passives wcs; run before the bench held a second node near Vc, so these are the 0.67 V figures only
   * - ``make overrange`` (extracted)
     - all five
     - 0.3 nA pixels read Gray(255) from 0x00 and mid-rail starts at every corner; 1.2 uA pixels read Gray 1 at tt, ss_cold, sf_cold and fs_hot and Gray 0 at ff_hot (listed in ``signoff/pending``)
   * - ``signoff sim ... column --corner sf_cold`` (extracted)
     - sf_cold
     - 0 bit errors and 0 conversion faults with the 1.5 um start-detector capacitor; frame decks 1177 and 1103 s of CPU beside other runs (the column as two one-frame decks, before it became one deck)
   * - ``signoff sim ... model`` (extracted pixel, leaf comparator)
     - ss_cold, ff_hot
     - ``model_error_lsb`` 0 at both; node 51.39 and 206.86 fF (ss_cold), 49.83 and 197.24 fF (ff_hot); release step +1.28 and +2.14 mV in the low range; swing leakage 5.0 pA (ss_cold) and 19.7 pA (ff_hot) in the low range; the bright range's fitted leakage is -8.2 pA at ss_cold, an effective term that takes up what the three crossings do not follow; offset sigma 2.36 and 2.33 mV
   * - ``make records`` (model, tt)
     - tt
     - low range: 184 codes, a = 201.44 nA LSB, b = 1.69, the model's codes within 0.566 LSB of their fit, code widths 0.969 to 1.011 LSB; bright range: 187 codes, a = 812.53 nA LSB, within 0.408 LSB, widths 0.973 to 1.005 LSB; gain spread over 1,000 model pixels (offset and cmim, seed 2026) 0.576 %
   * - ``make datasheet`` (extracted)
     - tt
     - ``fpn`` 0.00646 (30 samples) and the plots under ``doc/``
   * - ``make sense-corners`` (schematic)
     - tt, ss_cold, ff_hot
     - release step in the low range -0.41, -0.49, -0.18 mV
   * - ``make input-charge`` (schematic)
     - tt, ss_cold, ff_hot, fs_hot
     - comparator input charge 14.1, 13.9, 14.4, 15.9 fF with the 500 nA tail (before it was doubled)

Column sweep
------------

``make column-sweep`` (``benches/column_sweep.py``, seed 2027) ran twelve one-frame column decks on
the extracted pixel with the present settings (gear, ``xtrtol=7``, 5 ns step). Each deck draws its
four currents log-uniformly over its range, and each pixel's start memory, latch state and, for a
clear latch, node level. Every deck ran through with 0 bit errors, 0 conversion faults and no latch
set without its comparator. Start states give the memory in hex and the latch. The CPU of each deck
was taken beside five to eleven other ngspice runs on 8 cores, where the column deck of
``signoff/nenpix.toml`` took 1167 to 1251 s at the five corners, so it compares only within this
table. The first run of ``sweep_00`` to ``sweep_05`` beside seventeen other runs hit the bench's
wall-clock limit of 30 minutes before the decks ended, and they were rerun with a limit of 90.

.. list-table::
   :header-rows: 1
   :widths: 11 13 17 27 14 8 10

   * - Deck
     - Corner, range
     - Currents (nA)
     - Start states
     - Codes
     - Lag (ns)
     - CPU (s)
   * - ``sweep_00``
     - tt, low
     - 1.31, 7.17, 1.56, 5.16
     - ED set, 5D set, 93 clear, 9A set
     - 156, 30, 131, 41
     - 0.80
     - 1253
   * - ``sweep_01``
     - tt, low
     - 7.81, 6.2, 2.69, 2.53
     - 82 set, AC clear, C3 set, A1 clear
     - 27, 34, 77, 81
     - 0.74
     - 1236
   * - ``sweep_02``
     - tt, low
     - 8.35, 3.26, 2.8, 1.2
     - 62 clear, 32 set, 2D clear, D6 set
     - 26, 64, 74, 170
     - 0.81
     - 1252
   * - ``sweep_03``
     - tt, low
     - 1.09, 5.21, 1.38, 4.76
     - 9B clear, 0E clear, E7 set, BE clear
     - 186, 40, 148, 44
     - 0.90
     - 1251
   * - ``sweep_04``
     - tt, bright
     - 31.9, 12.8, 13.5, 16.4
     - EC set, F4 set, 85 clear, 6D set
     - 26, 64, 61, 50
     - 0.72
     - 1277
   * - ``sweep_05``
     - tt, bright
     - 7.17, 21.6, 7.56, 42.1
     - 2E set, E3 clear, DB set, D2 clear
     - 114, 38, 109, 20
     - 0.90
     - 1261
   * - ``sweep_06``
     - tt, bright
     - 4.28, 32.9, 6.72, 10.7
     - 65 set, 57 set, B7 clear, 95 clear
     - 191, 25, 122, 77
     - 0.90
     - 1203
   * - ``sweep_07``
     - tt, bright
     - 5.18, 13, 6.85, 4.94
     - 73 set, 47 set, 8A clear, D5 set
     - 158, 63, 120, 166
     - 0.90
     - 1195
   * - ``sweep_08``
     - ss_cold, low
     - 1.64, 1.62, 11.2, 5.7
     - C5 clear, 2B clear, D5 set, 5D set
     - 128, 129, 20, 38
     - 1.30
     - 1176
   * - ``sweep_09``
     - ss_cold, bright
     - 24.1, 5.07, 9.31, 28.9
     - A9 set, EE set, 33 set, 41 set
     - 35, 166, 90, 29
     - 1.50
     - 1170
   * - ``sweep_10``
     - sf_cold, low
     - 10.2, 1.42, 1.26, 1.75
     - 1E clear, EA set, 97 clear, 6A clear
     - 21, 142, 160, 116
     - 1.00
     - 1195
   * - ``sweep_11``
     - sf_cold, bright
     - 4.18, 8.36, 20.2, 11.9
     - 56 set, 19 clear, 61 set, 89 set
     - 195, 98, 41, 69
     - 1.10
     - 1179

Transfer sweep
--------------

``make transfer-sweep`` (``benches/column_sweep.py --kind transfer``, seed 2027) ran both transfer
decks four times with ``trtol=1``, twice at ss_cold and twice at sf_cold, where the default trtol
had set latches without their comparators. Each current but the sizing and dark-end pixels' is
moved by a factor drawn log-uniformly from 0.85 to 1.2. All eight decks ran through with every
latch set 0.68 to 1.5 ns after its comparator, and codes in the order of the currents. The
sizing pixels (l5 at 12 nA, b3 at 18.21 nA) and the dark-end pixels dl and db keep their currents. Each pair
took 800 to 820 s of CPU beside the two column decks of the calibration below and the other pairs.

.. list-table::
   :header-rows: 1
   :widths: 12 10 42 36

   * - Run
     - Corner
     - Moved currents: l0 to l4, then b0 to b2, b4 and b5 (nA)
     - Codes: l0 to l5 and dl, then b0 to b5 and db
   * - ``transfer_00``
     - ss_cold
     - 0.882, 1.64, 2.31, 4.22, 7.14; 4.64, 6, 9.94, 31.5, 46.8
     - 235, 127, 91, 50, 30, 18, 221; 180, 139, 84, 46, 27, 18, 226
   * - ``transfer_01``
     - ss_cold
     - 1.08, 1.43, 2.88, 4.19, 6.78; 4.41, 7.78, 12.6, 29.7, 46
     - 193, 145, 73, 51, 32, 18, 221; 190, 108, 67, 46, 28, 18, 226
   * - ``transfer_02``
     - sf_cold
     - 1.09, 1.57, 2.59, 4.07, 7.26; 3.6, 7.4, 10.6, 33.1, 47.4
     - 184, 129, 79, 50, 29, 18, 222; 225, 110, 77, 45, 25, 18, 224
   * - ``transfer_03``
     - sf_cold
     - 1.14, 1.82, 3.11, 5.08, 6.34; 4.01, 6.75, 10.3, 36.2, 49
     - 177, 111, 66, 41, 33, 18, 222; 203, 121, 80, 45, 23, 17, 224
