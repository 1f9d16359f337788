* SOURCES
* st_int and rst_n feed their nets through a pad-like 300 ohm resistance with 500 ps edges.
* st_int starts high, falls with clk at 250 ns and repeats every frame (32.0 us unless the deck
* shortens the blanking). rst_n falls at
* 1 ns, so the counter sees a reset edge before its first clock edge.
* The clock feeds only the counter, so it is made as a logic clock. An analog pulse source
* would only add two breakpoints per period to every deck that runs the bus.
.subckt frame_drive clk st_int rst_n vss period=32u
vcontrol control vss 0
aclk control clk clock
.model clock d_osc cntl_array=[0 1] freq_array=[10e6 10e6] duty_cycle=0.5 init_phase=180
+ rise_delay=100p fall_delay=100p

vstart st_int_src vss PULSE({vdd} 0 250n 500p 500p {period-0.2005u} {period})
rstart st_int_src st_int 300

vrst rst_n_src vss PWL(0 {vdd} 1n {vdd} 1.5n 0 30n 0 30.5n {vdd})
rrst rst_n_src rst_n 300
.ends frame_drive

* ONE FRAME AFTER A COUNTER RESET
* st_int is low at the start, rises at 50 ns and falls at 250 ns, both on falling edges of clk, and
* stays low after. The counter is reset at 1 ns, so the bus stands at Gray(255) when st_int rises.
.subckt frame_start clk st_int rst_n vss
vcontrol control vss 0
aclk control clk clock
.model clock d_osc cntl_array=[0 1] freq_array=[10e6 10e6] duty_cycle=0.5 init_phase=180
+ rise_delay=100p fall_delay=100p

vstart st_int_src vss PWL(0 0 50n 0 50.5n {vdd} 250n {vdd} 250.5n 0)
rstart st_int_src st_int 300

vrst rst_n_src vss PWL(0 {vdd} 1n {vdd} 1.5n 0 30n 0 30.5n {vdd})
rrst rst_n_src rst_n 300
.ends frame_start
