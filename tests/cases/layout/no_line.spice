.subckt pixel pd g0 bl0 g1 bl1 g2 bl2 g3 bl3 g4 bl4 g5 bl5 g6 bl6 g7 vdd vss
C0 pd g0 0.004f
.ends
