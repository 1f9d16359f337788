Recorded runs
=============

These runs are made by ``make`` targets outside CI, with the configuration ``benches/extra.toml``,
which includes the sign-off configuration, so the pixel in them is the extracted one. Leaf-cell
decks (sense_corners, input_charge, pair_headroom, tail, units) simulate the schematic blocks,
which have no wiring on the node, so their capacitances and ratios read lower and higher than the
extracted pixel's. Each row names the run that made it.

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

