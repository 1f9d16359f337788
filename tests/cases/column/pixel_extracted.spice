* flat pixel in the form of the extractor, where the net n of instance x1 is named x1_n
.subckt pixel pd vc vref vbn st_int range g0 g1 g2 g3 g4 g5 g6 g7 rs bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7
+ vdd vss
X0 xbit0_bit_b xbit0_bit vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
X1 xbit0_bit wr g0 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
X2 q xlatch_qb vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
C0 pd vss 2.31f
C1 xbit0_bit vss 0.42f
.ends
