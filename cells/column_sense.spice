.subckt column_sense bl pre_b sense dout vdd vss

* PRECHARGE AND KEEPER
XMpre bl pre_b vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ 40 fF to vdd in about 1 ns
* The keeper is long and narrow, so one read stack overpowers it about tenfold at sf_cold.
* It still restores a coupling dip of 0.2 V in a few ns and outruns the leakage of 15 idle
* stacks by more than two decades.
XMkeep bl bl_b vdd vdd sg13_lv_pmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* SENSE INVERTER
* threshold skewed low, away from coupling dips
XMsen_n bl_b bl vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMsen_p bl_b bl vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* OUTPUT LATCH
XMsb_n sense_b sense vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMsb_p sense_b sense vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* input inverter, on while sense is high
XMin_p1 in_p bl_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMin_p2 hold sense_b in_p vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMin_n2 hold sense in_n vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMin_n1 in_n bl_b vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
* feedback inverter, on while sense is low
XMfb_p1 fb_p dout vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMfb_p2 hold sense fb_p vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMfb_n2 hold sense_b fb_n vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMfb_n1 fb_n dout vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
* output inverter, dout = 1 for a discharged line
XMout_n dout hold vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMout_p dout hold vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ drives the column output wire

.ends column_sense
