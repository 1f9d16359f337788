.subckt sr_latch trip st_int q en rst_b wr wr_b vdd vss

* NOR LATCH
* q = NOR(st_int, qb), so st_int wins while it is high
XMq_n1 q st_int vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum, loads are a few gates
XMq_n2 q qb vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMq_p1 q_mid st_int vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ series pair at twice the nmos width
XMq_p2 q qb q_mid vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* qb = NOR(trip, q)
XMqb_n1 qb trip vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ small load on the comparator output
XMqb_n2 qb q vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMqb_p1 qb_mid trip vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMqb_p2 qb q qb_mid vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* BIAS ENABLE
* en falls with the delayed q of the trip edge detector, about 5 ns late. Cutting the comparator
* at once let its trip pulse end before the latch had regenerated, and q could hang at mid-rail.
XMen_n en q_mid2 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMen_p en q_mid2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ drives the comparator cut-off, about 3 fF

* RESET SWITCH DRIVE
* rst_b = NOR(delayed q, st_int), static so the switch gate rests at vdd. The node is reset only
* once the latch has settled, so the reset never races the trip that set it.
XMrst_n1 rst_b q_mid2 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMrst_n2 rst_b st_int vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMrst_p1 rst_mid st_int vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMrst_p2 rst_b q_mid2 rst_mid vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ one 0.3u switch gate, no speed needed

* START EDGE DETECTOR
* The falling edge of st_slow is set by a long nmos current limiter into an nmos gate
* capacitor. Oxide capacitance cancels between the two and a long channel varies little
* with corner. The start pulse has 50 ns before the bus leaves Gray(255), so its capacitor is
* half as large again as the trip detector's: on the drawn pixel a 6 ns preset left bits of a
* memory that started at 0x7F unwritten at sf_cold.
* Note that the thin-oxide limiter and capacitor tunnel about 1 nA each at typical, which
* is most of the idle current of the block.
XMst_p1 st_slow st_int vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ fast recovery
XMst_n1 st_slow st_int st_lim vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMst_n2 st_lim vdd vss vss sg13_lv_nmos w=0.15u l=8u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ current limiter, sets pulse width
XMst_c vss st_slow vss vss sg13_lv_nmos w=1.7u l=1.5u as=0.578p ad=0.578p ps=4.08u pd=4.08u $ gate capacitor, about 33 fF
XMst_p2 st_mid st_slow vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum inverters, the slow ramp sets the delay
XMst_n3 st_mid st_slow vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMst_p3 st_late_b st_mid vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMst_n4 st_late_b st_mid vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
* st_pulse_b = NAND(st_int, st_late_b)
XMst_p4 st_pulse_b st_int vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMst_p5 st_pulse_b st_late_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMst_n5 st_pulse_b st_int st_nand vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMst_n6 st_nand st_late_b vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* TRIP EDGE DETECTOR
* 3 to 10 ns, so a write that races a count ends before the next one
XMtr_p1 q_slow q vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMtr_n1 q_slow q q_lim vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMtr_n2 q_lim vdd vss vss sg13_lv_nmos w=0.15u l=8u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMtr_c vss q_slow vss vss sg13_lv_nmos w=1.7u l=1u as=0.578p ad=0.578p ps=4.08u pd=4.08u
XMtr_p2 q_mid2 q_slow vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMtr_n3 q_mid2 q_slow vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMtr_p3 q_late_b q_mid2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMtr_n4 q_late_b q_mid2 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
* q_pulse_b = NAND(q, q_late_b)
XMtr_p4 q_pulse_b q vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMtr_p5 q_pulse_b q_late_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMtr_n5 q_pulse_b q q_nand vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMtr_n6 q_nand q_late_b vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* WRITE PULSE DRIVERS
* wr = NAND(st_pulse_b, q_pulse_b) and wr_b = NOT wr
XMwr_p1 wr st_pulse_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ eight bits and 5 fF of wire in about 0.1 ns
XMwr_p2 wr q_pulse_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMwr_n1 wr st_pulse_b wr_nand vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMwr_n2 wr_nand q_pulse_b vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMwrb_p wr_b wr vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ same load as wr, skew under 0.1 ns
XMwrb_n wr_b wr vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

.ends sr_latch
