* FOUR-PIXEL COLUMN
* Placed at the top level of the deck that includes it, so that signoff finds the drawn pixel's inner
* nets under their schematic names (xpix0.xbit0.bit). Bus and bit lines alternate (g0 bl0 g1 bl1 ...
* g7 bl7), so each bit line couples to two quiet bus lines and, more weakly, to the neighbouring bit
* lines. The wire loads are estimates of the column below and beside the drawn pixels.

* BIAS
Xbias ibias vbn vdd 0 bias_ref
XCw_vbn vbn 0 cparasitic c=10f

* PIXELS
Xpix0 pd0 vc vref vbn st_int range g0 g1 g2 g3 g4 g5 g6 g7 rs0 bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 vdd 0 pixel
Xpix1 pd1 vc vref vbn st_int range g0 g1 g2 g3 g4 g5 g6 g7 rs1 bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 vdd 0 pixel
Xpix2 pd2 vc vref vbn st_int range g0 g1 g2 g3 g4 g5 g6 g7 rs2 bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 vdd 0 pixel
Xpix3 pd3 vc vref vbn st_int range g0 g1 g2 g3 g4 g5 g6 g7 rs3 bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 vdd 0 pixel

* COLUMN SENSE
Xsense0 bl0 pre_b sense dout0 vdd 0 column_sense
Xsense1 bl1 pre_b sense dout1 vdd 0 column_sense
Xsense2 bl2 pre_b sense dout2 vdd 0 column_sense
Xsense3 bl3 pre_b sense dout3 vdd 0 column_sense
Xsense4 bl4 pre_b sense dout4 vdd 0 column_sense
Xsense5 bl5 pre_b sense dout5 vdd 0 column_sense
Xsense6 bl6 pre_b sense dout6 vdd 0 column_sense
Xsense7 bl7 pre_b sense dout7 vdd 0 column_sense

* BIT-LINE WIRES
XCbl0 bl0 0 cparasitic c=20f
XCbl1 bl1 0 cparasitic c=20f
XCbl2 bl2 0 cparasitic c=20f
XCbl3 bl3 0 cparasitic c=20f
XCbl4 bl4 0 cparasitic c=20f
XCbl5 bl5 0 cparasitic c=20f
XCbl6 bl6 0 cparasitic c=20f
XCbl7 bl7 0 cparasitic c=20f

* BUS WIRES
XCg0 g0 0 cparasitic c=20f
XCg1 g1 0 cparasitic c=20f
XCg2 g2 0 cparasitic c=20f
XCg3 g3 0 cparasitic c=20f
XCg4 g4 0 cparasitic c=20f
XCg5 g5 0 cparasitic c=20f
XCg6 g6 0 cparasitic c=20f
XCg7 g7 0 cparasitic c=20f

* COUPLING
* Bit line to its two bus neighbours, 4 fF each
XCk0a bl0 g0 cparasitic c=4f
XCk0b bl0 g1 cparasitic c=4f
XCk1a bl1 g1 cparasitic c=4f
XCk1b bl1 g2 cparasitic c=4f
XCk2a bl2 g2 cparasitic c=4f
XCk2b bl2 g3 cparasitic c=4f
XCk3a bl3 g3 cparasitic c=4f
XCk3b bl3 g4 cparasitic c=4f
XCk4a bl4 g4 cparasitic c=4f
XCk4b bl4 g5 cparasitic c=4f
XCk5a bl5 g5 cparasitic c=4f
XCk5b bl5 g6 cparasitic c=4f
XCk6a bl6 g6 cparasitic c=4f
XCk6b bl6 g7 cparasitic c=4f
XCk7a bl7 g7 cparasitic c=4f
* Bit line to bit line across one bus line, 2 fF (10% of a line)
XCb01 bl0 bl1 cparasitic c=2f
XCb12 bl1 bl2 cparasitic c=2f
XCb23 bl2 bl3 cparasitic c=2f
XCb34 bl3 bl4 cparasitic c=2f
XCb45 bl4 bl5 cparasitic c=2f
XCb56 bl5 bl6 cparasitic c=2f
XCb67 bl6 bl7 cparasitic c=2f
