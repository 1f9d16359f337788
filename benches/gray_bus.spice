.subckt gray_bus clk st_int rst_n g0 g1 g2 g3 g4 g5 g6 g7 blank vdd vss

* INPUT BRIDGES
ainputs [rst_n st_int] [rst_n_d st_int_d] to_logic
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* COUNTER
* Verilator build of the counter, one input vector and one output vector, each MSB first.
* The Icarus shim reports every step back of the analog solver as a time reversal, and the
* pixel's trips make the solver step back, so the two-state Verilator model is used instead.
acounter [clk rst_n_d st_int_d] [g7_d g6_d g5_d g4_d g3_d g2_d g1_d g0_d blank_d] counter
.model counter d_cosim simulation="$ROOT/build/rtl/verilator/gray_cosim.so" delay=200p

* OUTPUT BRIDGES
aoutputs [g0_d g1_d g2_d g3_d g4_d g5_d g6_d g7_d blank_d] [g0_q g1_q g2_q g3_q g4_q g5_q g6_q g7_q blank_q] to_bus
.model to_bus dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=150p t_fall=150p

* BUS BUFFERS
xg0 g0 g0_q vdd vss sg13g2_buf_4
xg1 g1 g1_q vdd vss sg13g2_buf_4
xg2 g2 g2_q vdd vss sg13g2_buf_4
xg3 g3 g3_q vdd vss sg13g2_buf_4
xg4 g4 g4_q vdd vss sg13g2_buf_4
xg5 g5 g5_q vdd vss sg13g2_buf_4
xg6 g6 g6_q vdd vss sg13g2_buf_4
xg7 g7 g7_q vdd vss sg13g2_buf_4
xblank blank blank_q vdd vss sg13g2_buf_4
.ends gray_bus
