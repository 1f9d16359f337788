* ONE COLUMN
* Row 0 is the bottom row. The column lines run through every pixel, and rs and pd are each row's own.
.subckt tile_column pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 pd8 pd9 pd10 pd11 pd12 pd13 pd14 pd15 vc vref
+ vbn st_int range g0 g1 g2 g3 g4 g5 g6 g7 rs0 rs1 rs2 rs3 rs4 rs5 rs6 rs7 rs8 rs9 rs10 rs11 rs12
+ rs13 rs14 rs15 bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 vdd vss
Xrow0 pd0 vc vref vbn st_int range g0 g1 g2 g3 g4 g5 g6 g7 rs0 bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 vdd
+ vss pixel
Xrow1 pd1 vc vref vbn st_int range g0 g1 g2 g3 g4 g5 g6 g7 rs1 bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 vdd
+ vss pixel
Xrow2 pd2 vc vref vbn st_int range g0 g1 g2 g3 g4 g5 g6 g7 rs2 bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 vdd
+ vss pixel
Xrow3 pd3 vc vref vbn st_int range g0 g1 g2 g3 g4 g5 g6 g7 rs3 bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 vdd
+ vss pixel
Xrow4 pd4 vc vref vbn st_int range g0 g1 g2 g3 g4 g5 g6 g7 rs4 bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 vdd
+ vss pixel
Xrow5 pd5 vc vref vbn st_int range g0 g1 g2 g3 g4 g5 g6 g7 rs5 bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 vdd
+ vss pixel
Xrow6 pd6 vc vref vbn st_int range g0 g1 g2 g3 g4 g5 g6 g7 rs6 bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 vdd
+ vss pixel
Xrow7 pd7 vc vref vbn st_int range g0 g1 g2 g3 g4 g5 g6 g7 rs7 bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 vdd
+ vss pixel
Xrow8 pd8 vc vref vbn st_int range g0 g1 g2 g3 g4 g5 g6 g7 rs8 bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 vdd
+ vss pixel
Xrow9 pd9 vc vref vbn st_int range g0 g1 g2 g3 g4 g5 g6 g7 rs9 bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 vdd
+ vss pixel
Xrow10 pd10 vc vref vbn st_int range g0 g1 g2 g3 g4 g5 g6 g7 rs10 bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7
+ vdd vss pixel
Xrow11 pd11 vc vref vbn st_int range g0 g1 g2 g3 g4 g5 g6 g7 rs11 bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7
+ vdd vss pixel
Xrow12 pd12 vc vref vbn st_int range g0 g1 g2 g3 g4 g5 g6 g7 rs12 bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7
+ vdd vss pixel
Xrow13 pd13 vc vref vbn st_int range g0 g1 g2 g3 g4 g5 g6 g7 rs13 bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7
+ vdd vss pixel
Xrow14 pd14 vc vref vbn st_int range g0 g1 g2 g3 g4 g5 g6 g7 rs14 bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7
+ vdd vss pixel
Xrow15 pd15 vc vref vbn st_int range g0 g1 g2 g3 g4 g5 g6 g7 rs15 bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7
+ vdd vss pixel
.ends tile_column

* TILE
* Each column keeps its own column lines as ports. vdd and vss are each one net.
.subckt tile pd_r0_c0 pd_r0_c1 pd_r0_c2 pd_r0_c3 pd_r0_c4 pd_r0_c5 pd_r0_c6 pd_r0_c7 pd_r0_c8
+ pd_r0_c9 pd_r0_c10 pd_r0_c11 pd_r0_c12 pd_r0_c13 pd_r0_c14 pd_r0_c15 pd_r1_c0 pd_r1_c1 pd_r1_c2
+ pd_r1_c3 pd_r1_c4 pd_r1_c5 pd_r1_c6 pd_r1_c7 pd_r1_c8 pd_r1_c9 pd_r1_c10 pd_r1_c11 pd_r1_c12
+ pd_r1_c13 pd_r1_c14 pd_r1_c15 pd_r2_c0 pd_r2_c1 pd_r2_c2 pd_r2_c3 pd_r2_c4 pd_r2_c5 pd_r2_c6
+ pd_r2_c7 pd_r2_c8 pd_r2_c9 pd_r2_c10 pd_r2_c11 pd_r2_c12 pd_r2_c13 pd_r2_c14 pd_r2_c15 pd_r3_c0
+ pd_r3_c1 pd_r3_c2 pd_r3_c3 pd_r3_c4 pd_r3_c5 pd_r3_c6 pd_r3_c7 pd_r3_c8 pd_r3_c9 pd_r3_c10
+ pd_r3_c11 pd_r3_c12 pd_r3_c13 pd_r3_c14 pd_r3_c15 pd_r4_c0 pd_r4_c1 pd_r4_c2 pd_r4_c3 pd_r4_c4
+ pd_r4_c5 pd_r4_c6 pd_r4_c7 pd_r4_c8 pd_r4_c9 pd_r4_c10 pd_r4_c11 pd_r4_c12 pd_r4_c13 pd_r4_c14
+ pd_r4_c15 pd_r5_c0 pd_r5_c1 pd_r5_c2 pd_r5_c3 pd_r5_c4 pd_r5_c5 pd_r5_c6 pd_r5_c7 pd_r5_c8
+ pd_r5_c9 pd_r5_c10 pd_r5_c11 pd_r5_c12 pd_r5_c13 pd_r5_c14 pd_r5_c15 pd_r6_c0 pd_r6_c1 pd_r6_c2
+ pd_r6_c3 pd_r6_c4 pd_r6_c5 pd_r6_c6 pd_r6_c7 pd_r6_c8 pd_r6_c9 pd_r6_c10 pd_r6_c11 pd_r6_c12
+ pd_r6_c13 pd_r6_c14 pd_r6_c15 pd_r7_c0 pd_r7_c1 pd_r7_c2 pd_r7_c3 pd_r7_c4 pd_r7_c5 pd_r7_c6
+ pd_r7_c7 pd_r7_c8 pd_r7_c9 pd_r7_c10 pd_r7_c11 pd_r7_c12 pd_r7_c13 pd_r7_c14 pd_r7_c15 pd_r8_c0
+ pd_r8_c1 pd_r8_c2 pd_r8_c3 pd_r8_c4 pd_r8_c5 pd_r8_c6 pd_r8_c7 pd_r8_c8 pd_r8_c9 pd_r8_c10
+ pd_r8_c11 pd_r8_c12 pd_r8_c13 pd_r8_c14 pd_r8_c15 pd_r9_c0 pd_r9_c1 pd_r9_c2 pd_r9_c3 pd_r9_c4
+ pd_r9_c5 pd_r9_c6 pd_r9_c7 pd_r9_c8 pd_r9_c9 pd_r9_c10 pd_r9_c11 pd_r9_c12 pd_r9_c13 pd_r9_c14
+ pd_r9_c15 pd_r10_c0 pd_r10_c1 pd_r10_c2 pd_r10_c3 pd_r10_c4 pd_r10_c5 pd_r10_c6 pd_r10_c7
+ pd_r10_c8 pd_r10_c9 pd_r10_c10 pd_r10_c11 pd_r10_c12 pd_r10_c13 pd_r10_c14 pd_r10_c15 pd_r11_c0
+ pd_r11_c1 pd_r11_c2 pd_r11_c3 pd_r11_c4 pd_r11_c5 pd_r11_c6 pd_r11_c7 pd_r11_c8 pd_r11_c9
+ pd_r11_c10 pd_r11_c11 pd_r11_c12 pd_r11_c13 pd_r11_c14 pd_r11_c15 pd_r12_c0 pd_r12_c1 pd_r12_c2
+ pd_r12_c3 pd_r12_c4 pd_r12_c5 pd_r12_c6 pd_r12_c7 pd_r12_c8 pd_r12_c9 pd_r12_c10 pd_r12_c11
+ pd_r12_c12 pd_r12_c13 pd_r12_c14 pd_r12_c15 pd_r13_c0 pd_r13_c1 pd_r13_c2 pd_r13_c3 pd_r13_c4
+ pd_r13_c5 pd_r13_c6 pd_r13_c7 pd_r13_c8 pd_r13_c9 pd_r13_c10 pd_r13_c11 pd_r13_c12 pd_r13_c13
+ pd_r13_c14 pd_r13_c15 pd_r14_c0 pd_r14_c1 pd_r14_c2 pd_r14_c3 pd_r14_c4 pd_r14_c5 pd_r14_c6
+ pd_r14_c7 pd_r14_c8 pd_r14_c9 pd_r14_c10 pd_r14_c11 pd_r14_c12 pd_r14_c13 pd_r14_c14 pd_r14_c15
+ pd_r15_c0 pd_r15_c1 pd_r15_c2 pd_r15_c3 pd_r15_c4 pd_r15_c5 pd_r15_c6 pd_r15_c7 pd_r15_c8
+ pd_r15_c9 pd_r15_c10 pd_r15_c11 pd_r15_c12 pd_r15_c13 pd_r15_c14 pd_r15_c15 vc_c0 vref_c0 vbn_c0
+ st_int_c0 range_c0 g0_c0 g1_c0 g2_c0 g3_c0 g4_c0 g5_c0 g6_c0 g7_c0 bl0_c0 bl1_c0 bl2_c0 bl3_c0
+ bl4_c0 bl5_c0 bl6_c0 bl7_c0 vc_c1 vref_c1 vbn_c1 st_int_c1 range_c1 g0_c1 g1_c1 g2_c1 g3_c1 g4_c1
+ g5_c1 g6_c1 g7_c1 bl0_c1 bl1_c1 bl2_c1 bl3_c1 bl4_c1 bl5_c1 bl6_c1 bl7_c1 vc_c2 vref_c2 vbn_c2
+ st_int_c2 range_c2 g0_c2 g1_c2 g2_c2 g3_c2 g4_c2 g5_c2 g6_c2 g7_c2 bl0_c2 bl1_c2 bl2_c2 bl3_c2
+ bl4_c2 bl5_c2 bl6_c2 bl7_c2 vc_c3 vref_c3 vbn_c3 st_int_c3 range_c3 g0_c3 g1_c3 g2_c3 g3_c3 g4_c3
+ g5_c3 g6_c3 g7_c3 bl0_c3 bl1_c3 bl2_c3 bl3_c3 bl4_c3 bl5_c3 bl6_c3 bl7_c3 vc_c4 vref_c4 vbn_c4
+ st_int_c4 range_c4 g0_c4 g1_c4 g2_c4 g3_c4 g4_c4 g5_c4 g6_c4 g7_c4 bl0_c4 bl1_c4 bl2_c4 bl3_c4
+ bl4_c4 bl5_c4 bl6_c4 bl7_c4 vc_c5 vref_c5 vbn_c5 st_int_c5 range_c5 g0_c5 g1_c5 g2_c5 g3_c5 g4_c5
+ g5_c5 g6_c5 g7_c5 bl0_c5 bl1_c5 bl2_c5 bl3_c5 bl4_c5 bl5_c5 bl6_c5 bl7_c5 vc_c6 vref_c6 vbn_c6
+ st_int_c6 range_c6 g0_c6 g1_c6 g2_c6 g3_c6 g4_c6 g5_c6 g6_c6 g7_c6 bl0_c6 bl1_c6 bl2_c6 bl3_c6
+ bl4_c6 bl5_c6 bl6_c6 bl7_c6 vc_c7 vref_c7 vbn_c7 st_int_c7 range_c7 g0_c7 g1_c7 g2_c7 g3_c7 g4_c7
+ g5_c7 g6_c7 g7_c7 bl0_c7 bl1_c7 bl2_c7 bl3_c7 bl4_c7 bl5_c7 bl6_c7 bl7_c7 vc_c8 vref_c8 vbn_c8
+ st_int_c8 range_c8 g0_c8 g1_c8 g2_c8 g3_c8 g4_c8 g5_c8 g6_c8 g7_c8 bl0_c8 bl1_c8 bl2_c8 bl3_c8
+ bl4_c8 bl5_c8 bl6_c8 bl7_c8 vc_c9 vref_c9 vbn_c9 st_int_c9 range_c9 g0_c9 g1_c9 g2_c9 g3_c9 g4_c9
+ g5_c9 g6_c9 g7_c9 bl0_c9 bl1_c9 bl2_c9 bl3_c9 bl4_c9 bl5_c9 bl6_c9 bl7_c9 vc_c10 vref_c10 vbn_c10
+ st_int_c10 range_c10 g0_c10 g1_c10 g2_c10 g3_c10 g4_c10 g5_c10 g6_c10 g7_c10 bl0_c10 bl1_c10
+ bl2_c10 bl3_c10 bl4_c10 bl5_c10 bl6_c10 bl7_c10 vc_c11 vref_c11 vbn_c11 st_int_c11 range_c11
+ g0_c11 g1_c11 g2_c11 g3_c11 g4_c11 g5_c11 g6_c11 g7_c11 bl0_c11 bl1_c11 bl2_c11 bl3_c11 bl4_c11
+ bl5_c11 bl6_c11 bl7_c11 vc_c12 vref_c12 vbn_c12 st_int_c12 range_c12 g0_c12 g1_c12 g2_c12 g3_c12
+ g4_c12 g5_c12 g6_c12 g7_c12 bl0_c12 bl1_c12 bl2_c12 bl3_c12 bl4_c12 bl5_c12 bl6_c12 bl7_c12 vc_c13
+ vref_c13 vbn_c13 st_int_c13 range_c13 g0_c13 g1_c13 g2_c13 g3_c13 g4_c13 g5_c13 g6_c13 g7_c13
+ bl0_c13 bl1_c13 bl2_c13 bl3_c13 bl4_c13 bl5_c13 bl6_c13 bl7_c13 vc_c14 vref_c14 vbn_c14 st_int_c14
+ range_c14 g0_c14 g1_c14 g2_c14 g3_c14 g4_c14 g5_c14 g6_c14 g7_c14 bl0_c14 bl1_c14 bl2_c14 bl3_c14
+ bl4_c14 bl5_c14 bl6_c14 bl7_c14 vc_c15 vref_c15 vbn_c15 st_int_c15 range_c15 g0_c15 g1_c15 g2_c15
+ g3_c15 g4_c15 g5_c15 g6_c15 g7_c15 bl0_c15 bl1_c15 bl2_c15 bl3_c15 bl4_c15 bl5_c15 bl6_c15 bl7_c15
+ rs_r0 rs_r1 rs_r2 rs_r3 rs_r4 rs_r5 rs_r6 rs_r7 rs_r8 rs_r9 rs_r10 rs_r11 rs_r12 rs_r13 rs_r14
+ rs_r15 vdd vss
Xcol0 pd_r0_c0 pd_r1_c0 pd_r2_c0 pd_r3_c0 pd_r4_c0 pd_r5_c0 pd_r6_c0 pd_r7_c0 pd_r8_c0 pd_r9_c0
+ pd_r10_c0 pd_r11_c0 pd_r12_c0 pd_r13_c0 pd_r14_c0 pd_r15_c0 vc_c0 vref_c0 vbn_c0 st_int_c0
+ range_c0 g0_c0 g1_c0 g2_c0 g3_c0 g4_c0 g5_c0 g6_c0 g7_c0 rs_r0 rs_r1 rs_r2 rs_r3 rs_r4 rs_r5 rs_r6
+ rs_r7 rs_r8 rs_r9 rs_r10 rs_r11 rs_r12 rs_r13 rs_r14 rs_r15 bl0_c0 bl1_c0 bl2_c0 bl3_c0 bl4_c0
+ bl5_c0 bl6_c0 bl7_c0 vdd vss tile_column
Xcol1 pd_r0_c1 pd_r1_c1 pd_r2_c1 pd_r3_c1 pd_r4_c1 pd_r5_c1 pd_r6_c1 pd_r7_c1 pd_r8_c1 pd_r9_c1
+ pd_r10_c1 pd_r11_c1 pd_r12_c1 pd_r13_c1 pd_r14_c1 pd_r15_c1 vc_c1 vref_c1 vbn_c1 st_int_c1
+ range_c1 g0_c1 g1_c1 g2_c1 g3_c1 g4_c1 g5_c1 g6_c1 g7_c1 rs_r0 rs_r1 rs_r2 rs_r3 rs_r4 rs_r5 rs_r6
+ rs_r7 rs_r8 rs_r9 rs_r10 rs_r11 rs_r12 rs_r13 rs_r14 rs_r15 bl0_c1 bl1_c1 bl2_c1 bl3_c1 bl4_c1
+ bl5_c1 bl6_c1 bl7_c1 vdd vss tile_column
Xcol2 pd_r0_c2 pd_r1_c2 pd_r2_c2 pd_r3_c2 pd_r4_c2 pd_r5_c2 pd_r6_c2 pd_r7_c2 pd_r8_c2 pd_r9_c2
+ pd_r10_c2 pd_r11_c2 pd_r12_c2 pd_r13_c2 pd_r14_c2 pd_r15_c2 vc_c2 vref_c2 vbn_c2 st_int_c2
+ range_c2 g0_c2 g1_c2 g2_c2 g3_c2 g4_c2 g5_c2 g6_c2 g7_c2 rs_r0 rs_r1 rs_r2 rs_r3 rs_r4 rs_r5 rs_r6
+ rs_r7 rs_r8 rs_r9 rs_r10 rs_r11 rs_r12 rs_r13 rs_r14 rs_r15 bl0_c2 bl1_c2 bl2_c2 bl3_c2 bl4_c2
+ bl5_c2 bl6_c2 bl7_c2 vdd vss tile_column
Xcol3 pd_r0_c3 pd_r1_c3 pd_r2_c3 pd_r3_c3 pd_r4_c3 pd_r5_c3 pd_r6_c3 pd_r7_c3 pd_r8_c3 pd_r9_c3
+ pd_r10_c3 pd_r11_c3 pd_r12_c3 pd_r13_c3 pd_r14_c3 pd_r15_c3 vc_c3 vref_c3 vbn_c3 st_int_c3
+ range_c3 g0_c3 g1_c3 g2_c3 g3_c3 g4_c3 g5_c3 g6_c3 g7_c3 rs_r0 rs_r1 rs_r2 rs_r3 rs_r4 rs_r5 rs_r6
+ rs_r7 rs_r8 rs_r9 rs_r10 rs_r11 rs_r12 rs_r13 rs_r14 rs_r15 bl0_c3 bl1_c3 bl2_c3 bl3_c3 bl4_c3
+ bl5_c3 bl6_c3 bl7_c3 vdd vss tile_column
Xcol4 pd_r0_c4 pd_r1_c4 pd_r2_c4 pd_r3_c4 pd_r4_c4 pd_r5_c4 pd_r6_c4 pd_r7_c4 pd_r8_c4 pd_r9_c4
+ pd_r10_c4 pd_r11_c4 pd_r12_c4 pd_r13_c4 pd_r14_c4 pd_r15_c4 vc_c4 vref_c4 vbn_c4 st_int_c4
+ range_c4 g0_c4 g1_c4 g2_c4 g3_c4 g4_c4 g5_c4 g6_c4 g7_c4 rs_r0 rs_r1 rs_r2 rs_r3 rs_r4 rs_r5 rs_r6
+ rs_r7 rs_r8 rs_r9 rs_r10 rs_r11 rs_r12 rs_r13 rs_r14 rs_r15 bl0_c4 bl1_c4 bl2_c4 bl3_c4 bl4_c4
+ bl5_c4 bl6_c4 bl7_c4 vdd vss tile_column
Xcol5 pd_r0_c5 pd_r1_c5 pd_r2_c5 pd_r3_c5 pd_r4_c5 pd_r5_c5 pd_r6_c5 pd_r7_c5 pd_r8_c5 pd_r9_c5
+ pd_r10_c5 pd_r11_c5 pd_r12_c5 pd_r13_c5 pd_r14_c5 pd_r15_c5 vc_c5 vref_c5 vbn_c5 st_int_c5
+ range_c5 g0_c5 g1_c5 g2_c5 g3_c5 g4_c5 g5_c5 g6_c5 g7_c5 rs_r0 rs_r1 rs_r2 rs_r3 rs_r4 rs_r5 rs_r6
+ rs_r7 rs_r8 rs_r9 rs_r10 rs_r11 rs_r12 rs_r13 rs_r14 rs_r15 bl0_c5 bl1_c5 bl2_c5 bl3_c5 bl4_c5
+ bl5_c5 bl6_c5 bl7_c5 vdd vss tile_column
Xcol6 pd_r0_c6 pd_r1_c6 pd_r2_c6 pd_r3_c6 pd_r4_c6 pd_r5_c6 pd_r6_c6 pd_r7_c6 pd_r8_c6 pd_r9_c6
+ pd_r10_c6 pd_r11_c6 pd_r12_c6 pd_r13_c6 pd_r14_c6 pd_r15_c6 vc_c6 vref_c6 vbn_c6 st_int_c6
+ range_c6 g0_c6 g1_c6 g2_c6 g3_c6 g4_c6 g5_c6 g6_c6 g7_c6 rs_r0 rs_r1 rs_r2 rs_r3 rs_r4 rs_r5 rs_r6
+ rs_r7 rs_r8 rs_r9 rs_r10 rs_r11 rs_r12 rs_r13 rs_r14 rs_r15 bl0_c6 bl1_c6 bl2_c6 bl3_c6 bl4_c6
+ bl5_c6 bl6_c6 bl7_c6 vdd vss tile_column
Xcol7 pd_r0_c7 pd_r1_c7 pd_r2_c7 pd_r3_c7 pd_r4_c7 pd_r5_c7 pd_r6_c7 pd_r7_c7 pd_r8_c7 pd_r9_c7
+ pd_r10_c7 pd_r11_c7 pd_r12_c7 pd_r13_c7 pd_r14_c7 pd_r15_c7 vc_c7 vref_c7 vbn_c7 st_int_c7
+ range_c7 g0_c7 g1_c7 g2_c7 g3_c7 g4_c7 g5_c7 g6_c7 g7_c7 rs_r0 rs_r1 rs_r2 rs_r3 rs_r4 rs_r5 rs_r6
+ rs_r7 rs_r8 rs_r9 rs_r10 rs_r11 rs_r12 rs_r13 rs_r14 rs_r15 bl0_c7 bl1_c7 bl2_c7 bl3_c7 bl4_c7
+ bl5_c7 bl6_c7 bl7_c7 vdd vss tile_column
Xcol8 pd_r0_c8 pd_r1_c8 pd_r2_c8 pd_r3_c8 pd_r4_c8 pd_r5_c8 pd_r6_c8 pd_r7_c8 pd_r8_c8 pd_r9_c8
+ pd_r10_c8 pd_r11_c8 pd_r12_c8 pd_r13_c8 pd_r14_c8 pd_r15_c8 vc_c8 vref_c8 vbn_c8 st_int_c8
+ range_c8 g0_c8 g1_c8 g2_c8 g3_c8 g4_c8 g5_c8 g6_c8 g7_c8 rs_r0 rs_r1 rs_r2 rs_r3 rs_r4 rs_r5 rs_r6
+ rs_r7 rs_r8 rs_r9 rs_r10 rs_r11 rs_r12 rs_r13 rs_r14 rs_r15 bl0_c8 bl1_c8 bl2_c8 bl3_c8 bl4_c8
+ bl5_c8 bl6_c8 bl7_c8 vdd vss tile_column
Xcol9 pd_r0_c9 pd_r1_c9 pd_r2_c9 pd_r3_c9 pd_r4_c9 pd_r5_c9 pd_r6_c9 pd_r7_c9 pd_r8_c9 pd_r9_c9
+ pd_r10_c9 pd_r11_c9 pd_r12_c9 pd_r13_c9 pd_r14_c9 pd_r15_c9 vc_c9 vref_c9 vbn_c9 st_int_c9
+ range_c9 g0_c9 g1_c9 g2_c9 g3_c9 g4_c9 g5_c9 g6_c9 g7_c9 rs_r0 rs_r1 rs_r2 rs_r3 rs_r4 rs_r5 rs_r6
+ rs_r7 rs_r8 rs_r9 rs_r10 rs_r11 rs_r12 rs_r13 rs_r14 rs_r15 bl0_c9 bl1_c9 bl2_c9 bl3_c9 bl4_c9
+ bl5_c9 bl6_c9 bl7_c9 vdd vss tile_column
Xcol10 pd_r0_c10 pd_r1_c10 pd_r2_c10 pd_r3_c10 pd_r4_c10 pd_r5_c10 pd_r6_c10 pd_r7_c10 pd_r8_c10
+ pd_r9_c10 pd_r10_c10 pd_r11_c10 pd_r12_c10 pd_r13_c10 pd_r14_c10 pd_r15_c10 vc_c10 vref_c10
+ vbn_c10 st_int_c10 range_c10 g0_c10 g1_c10 g2_c10 g3_c10 g4_c10 g5_c10 g6_c10 g7_c10 rs_r0 rs_r1
+ rs_r2 rs_r3 rs_r4 rs_r5 rs_r6 rs_r7 rs_r8 rs_r9 rs_r10 rs_r11 rs_r12 rs_r13 rs_r14 rs_r15 bl0_c10
+ bl1_c10 bl2_c10 bl3_c10 bl4_c10 bl5_c10 bl6_c10 bl7_c10 vdd vss tile_column
Xcol11 pd_r0_c11 pd_r1_c11 pd_r2_c11 pd_r3_c11 pd_r4_c11 pd_r5_c11 pd_r6_c11 pd_r7_c11 pd_r8_c11
+ pd_r9_c11 pd_r10_c11 pd_r11_c11 pd_r12_c11 pd_r13_c11 pd_r14_c11 pd_r15_c11 vc_c11 vref_c11
+ vbn_c11 st_int_c11 range_c11 g0_c11 g1_c11 g2_c11 g3_c11 g4_c11 g5_c11 g6_c11 g7_c11 rs_r0 rs_r1
+ rs_r2 rs_r3 rs_r4 rs_r5 rs_r6 rs_r7 rs_r8 rs_r9 rs_r10 rs_r11 rs_r12 rs_r13 rs_r14 rs_r15 bl0_c11
+ bl1_c11 bl2_c11 bl3_c11 bl4_c11 bl5_c11 bl6_c11 bl7_c11 vdd vss tile_column
Xcol12 pd_r0_c12 pd_r1_c12 pd_r2_c12 pd_r3_c12 pd_r4_c12 pd_r5_c12 pd_r6_c12 pd_r7_c12 pd_r8_c12
+ pd_r9_c12 pd_r10_c12 pd_r11_c12 pd_r12_c12 pd_r13_c12 pd_r14_c12 pd_r15_c12 vc_c12 vref_c12
+ vbn_c12 st_int_c12 range_c12 g0_c12 g1_c12 g2_c12 g3_c12 g4_c12 g5_c12 g6_c12 g7_c12 rs_r0 rs_r1
+ rs_r2 rs_r3 rs_r4 rs_r5 rs_r6 rs_r7 rs_r8 rs_r9 rs_r10 rs_r11 rs_r12 rs_r13 rs_r14 rs_r15 bl0_c12
+ bl1_c12 bl2_c12 bl3_c12 bl4_c12 bl5_c12 bl6_c12 bl7_c12 vdd vss tile_column
Xcol13 pd_r0_c13 pd_r1_c13 pd_r2_c13 pd_r3_c13 pd_r4_c13 pd_r5_c13 pd_r6_c13 pd_r7_c13 pd_r8_c13
+ pd_r9_c13 pd_r10_c13 pd_r11_c13 pd_r12_c13 pd_r13_c13 pd_r14_c13 pd_r15_c13 vc_c13 vref_c13
+ vbn_c13 st_int_c13 range_c13 g0_c13 g1_c13 g2_c13 g3_c13 g4_c13 g5_c13 g6_c13 g7_c13 rs_r0 rs_r1
+ rs_r2 rs_r3 rs_r4 rs_r5 rs_r6 rs_r7 rs_r8 rs_r9 rs_r10 rs_r11 rs_r12 rs_r13 rs_r14 rs_r15 bl0_c13
+ bl1_c13 bl2_c13 bl3_c13 bl4_c13 bl5_c13 bl6_c13 bl7_c13 vdd vss tile_column
Xcol14 pd_r0_c14 pd_r1_c14 pd_r2_c14 pd_r3_c14 pd_r4_c14 pd_r5_c14 pd_r6_c14 pd_r7_c14 pd_r8_c14
+ pd_r9_c14 pd_r10_c14 pd_r11_c14 pd_r12_c14 pd_r13_c14 pd_r14_c14 pd_r15_c14 vc_c14 vref_c14
+ vbn_c14 st_int_c14 range_c14 g0_c14 g1_c14 g2_c14 g3_c14 g4_c14 g5_c14 g6_c14 g7_c14 rs_r0 rs_r1
+ rs_r2 rs_r3 rs_r4 rs_r5 rs_r6 rs_r7 rs_r8 rs_r9 rs_r10 rs_r11 rs_r12 rs_r13 rs_r14 rs_r15 bl0_c14
+ bl1_c14 bl2_c14 bl3_c14 bl4_c14 bl5_c14 bl6_c14 bl7_c14 vdd vss tile_column
Xcol15 pd_r0_c15 pd_r1_c15 pd_r2_c15 pd_r3_c15 pd_r4_c15 pd_r5_c15 pd_r6_c15 pd_r7_c15 pd_r8_c15
+ pd_r9_c15 pd_r10_c15 pd_r11_c15 pd_r12_c15 pd_r13_c15 pd_r14_c15 pd_r15_c15 vc_c15 vref_c15
+ vbn_c15 st_int_c15 range_c15 g0_c15 g1_c15 g2_c15 g3_c15 g4_c15 g5_c15 g6_c15 g7_c15 rs_r0 rs_r1
+ rs_r2 rs_r3 rs_r4 rs_r5 rs_r6 rs_r7 rs_r8 rs_r9 rs_r10 rs_r11 rs_r12 rs_r13 rs_r14 rs_r15 bl0_c15
+ bl1_c15 bl2_c15 bl3_c15 bl4_c15 bl5_c15 bl6_c15 bl7_c15 vdd vss tile_column
.ends tile
