* The block of block_known.spice with its two largest judged lines in the other order
.subckt block
+ p1_1/pd p1_0/g0 p1_0/bl0 p1_0/g1 p1_0/bl1 p1_0/g2 p1_0/bl2 p1_0/g3
+ p1_0/bl3 p1_0/g4 p1_0/bl4 p1_0/g5 p1_0/bl5 p1_0/g6 p1_0/bl6 p1_0/g7
+ p1_0/bl7 p1_0/vbn p1_0/st_int p1_0/range p1_0/vc p1_0/vref p1_1/g0 p1_1/bl0
+ p1_1/g1 p1_1/bl1 p1_1/g2 p1_1/bl2 p1_1/g3 p1_1/bl3 p1_1/g4 p1_1/bl4
+ p1_1/g5 p1_1/bl5 p1_1/g6 p1_1/bl6 p1_1/g7 p1_1/bl7 p1_1/vbn p1_1/st_int
+ p1_1/range p1_1/vc p1_1/vref p1_2/g0 p1_2/bl0 p1_2/g1 p1_2/bl1 p1_2/g2
+ p1_2/bl2 p1_2/g3 p1_2/bl3 p1_2/g4 p1_2/bl4 p1_2/g5 p1_2/bl5 p1_2/g6
+ p1_2/bl6 p1_2/g7 p1_2/bl7 p1_2/vbn p1_2/st_int p1_2/range p1_2/vc p1_2/vref
+ p0_1/rs p0_1/vdd p1_1/rs p1_1/vdd p2_1/rs p2_1/vdd
X0 p1_1/a_12_40# p1_1/pd p1_1/a_9_41# sub sg13_lv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=1u
C0 p1_1/pd p1_0/bl7 0.004f
C1 p1_0/bl7 p1_1/pd 2e-18
C2 p1_1/pd p1_1/range 0.011f
C3 p1_1/pd p1_1/st_int 0.012f
C4 p2_1/vbn p1_1/pd
+ 0.005f
C5 p1_1/pd p1_2/rs 0.003f
C6 p1_1/pd p2_1/rs 0.001f
C7 p1_1/pd p1_1/vref 0.6f
C8 p1_1/pd sub 7.5f
C9 p1_0/bl7 p1_1/st_int 0.3f
C10 p1_1/pd p1_1/a_12_40# 0.8f
.ends
