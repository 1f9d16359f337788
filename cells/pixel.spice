.subckt pixel pd vc vref vbn st_int range g0 g1 g2 g3 g4 g5 g6 g7 rs bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 vdd vss

* FRONT END
Xsense pd vc rst_b range range_b vdd vss sense_node
Xcomp pd vref vbn en trip vdd vss comparator
Xlatch trip st_int q en rst_b wr wr_b vdd vss sr_latch

* RANGE SELECT
XMrng_p range_b range vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMrng_n range_b range vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.05p ad=0.05p ps=0.98u pd=0.98u

* MEMORY
Xbit0 g0 wr wr_b rs bl0 vdd vss memory_bit
Xbit1 g1 wr wr_b rs bl1 vdd vss memory_bit
Xbit2 g2 wr wr_b rs bl2 vdd vss memory_bit
Xbit3 g3 wr wr_b rs bl3 vdd vss memory_bit
Xbit4 g4 wr wr_b rs bl4 vdd vss memory_bit
Xbit5 g5 wr wr_b rs bl5 vdd vss memory_bit
Xbit6 g6 wr wr_b rs bl6 vdd vss memory_bit
Xbit7 g7 wr wr_b rs bl7 vdd vss memory_bit

.ends pixel
