.subckt memory_bit d wr wr_b rs bl vdd vss

* WRITE GATE
XMwr_n bit wr d vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum, the feedback is cut during a write
XMwr_p bit wr_b d vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* STORAGE LOOP
XMfw_n bit_b bit vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum, drives two gates
XMfw_p bit_b bit vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
* Feedback inverter is cut while wr is high, so the write never fights it.
XMfb_p1 fb_p bit_b vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum, only holds the level
XMfb_p2 bit wr fb_p vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMfb_n2 bit wr_b fb_n vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMfb_n1 fb_n bit_b vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* READ STACK
* Select device on the bit line side, so an idle bit shows one off drain to bl.
* Stored bit drives a gate only, so a read cannot disturb it.
XMrd_sel bl rs rd_mid vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ ten times the keeper at sf_cold, 0.2 nA off at fs_hot
XMrd_bit rd_mid bit vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

.ends memory_bit
