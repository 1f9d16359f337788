* pixel as simulated from the schematic, cut to the lines that name its blocks
.subckt memory_bit d wr wr_b rs bl vdd vss
XMfw_n bit_b bit vss vss sg13_lv_nmos w=0.15u l=0.13u
.ends memory_bit

.subckt pixel pd vc vref vbn st_int range g0 g1 g2 g3 g4 g5 g6 g7 rs bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7
+ vdd vss
Xsense pd vc rst_b range range_b vdd vss sense_node
Xlatch trip st_int q en rst_b wr wr_b vdd vss sr_latch
Xbit0 g0 wr wr_b rs bl0 vdd vss memory_bit
Xbit1 g1 wr wr_b rs bl1 vdd vss memory_bit
XCw_node pd vss cparasitic c=2f
.ends pixel
