* Sense node pd against the column lines, with a few other nets
.subckt pixel pd vc g0 bl0 g1 bl1 g2 bl2 g3 bl3 g4 bl4 g5 bl5 g6 bl6 g7 bl7 vdd vss
X0 a_12_40# pd a_9_41# vss sg13_lv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=1u
C0 pd g0 0.004f
C1 pd g0 2e-18
C2 bl3 pd 0.0105f
C3 pd bl3 1.5e-18
C4 pd vss 12.5f
C5 g1 bl1 0.3f
C6 pd
+ g7 0.02f
C7 pd a_12_40# 0.8f
.ends
