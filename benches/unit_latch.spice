sr_latch levels and write pulses with eight memory bits and the reset switch as load

Vdd vdd 0 {vdd}
Vpix vdd_pix 0 {vdd}

* INPUTS
* st_int: high at start, falls at 100 ns, rises at 500 ns (latch set) and at 1000 ns (latch clear)
Vst st_src 0 pwl(0 {vdd} 100n {vdd} 100.3n 0 500n 0 500.3n {vdd} 700n {vdd} 700.3n 0
+ 1000n 0 1000.3n {vdd} 1200n {vdd} 1200.3n 0)
Rst st_src st_int 1k
* trip: 4 ns pulses at 300 ns and during st_int at 550 ns, a 30 ns pulse at 1600 ns
Vtrip trip_src 0 pwl(0 0 300n 0 300.5n {vdd} 304n {vdd} 304.5n 0 550n 0 550.5n {vdd} 554n {vdd} 554.5n 0
+ 1600n 0 1600.5n {vdd} 1630n {vdd} 1630.5n 0)
Rtrip trip_src trip 2k

* LATCH UNDER TEST
Xlatch trip st_int q en rst_b wr wr_b vdd_pix 0 sr_latch
Xwire_q q 0 cparasitic c=2f
Xwire_wr wr 0 cparasitic c=5f
Xwire_wrb wr_b 0 cparasitic c=5f

* COMPARATOR ENABLE LOAD
Xen_load en_b en vdd 0 sg13g2_inv_1
Xwire_en en 0 cparasitic c=2f

* RESET SWITCH
XMreset node rst_b vc_node vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
Vvc vc_src 0 {vc}
Rvc vc_src vc_node 1k
Xnode node 0 cparasitic c=50f

* EIGHT MEMORY BITS
Vbus_hi bus_hi_src 0 {vdd}
Rbus_hi bus_hi_src bus_hi_in 1k
Xbus_hi bus_hi bus_hi_in vdd 0 sg13g2_buf_2
Vbus_lo bus_lo_src 0 0
Rbus_lo bus_lo_src bus_lo_in 1k
Xbus_lo bus_lo bus_lo_in vdd 0 sg13g2_buf_2
Vrs rs 0 0
Vbl bl 0 {vdd}
Xbit0 bus_lo wr wr_b rs bl vdd_pix 0 memory_bit
Xbit1 bus_hi wr wr_b rs bl vdd_pix 0 memory_bit
Xbit2 bus_lo wr wr_b rs bl vdd_pix 0 memory_bit
Xbit3 bus_hi wr wr_b rs bl vdd_pix 0 memory_bit
Xbit4 bus_lo wr wr_b rs bl vdd_pix 0 memory_bit
Xbit5 bus_hi wr wr_b rs bl vdd_pix 0 memory_bit
Xbit6 bus_lo wr wr_b rs bl vdd_pix 0 memory_bit
Xbit7 bus_hi wr wr_b rs bl vdd_pix 0 memory_bit

.save v(vdd) v(q) v(en) v(rst_b) v(wr) v(wr_b) i(vpix)

.control
tran 0.2n 1750n
meas tran vsup find v(vdd) at=1n
let half = vsup/2
let latch_errors = 0

* WRITE PULSES
meas tran width_q trig v(wr) val=$&half rise=1 td=290n targ v(wr) val=$&half fall=1 td=290n
meas tran width_st trig v(wr) val=$&half rise=1 td=490n targ v(wr) val=$&half fall=1 td=490n
meas tran width_st_clear trig v(wr) val=$&half rise=1 td=990n targ v(wr) val=$&half fall=1 td=990n
meas tran width_q_long trig v(wr) val=$&half rise=1 td=1590n targ v(wr) val=$&half fall=1 td=1590n
meas tran width_q_b trig v(wr_b) val=$&half fall=1 td=290n targ v(wr_b) val=$&half rise=1 td=290n
let wr_width_q_ns = width_q*1e9
let wr_width_st_ns = width_st*1e9
let width_st_clear = width_st_clear*1e9
let width_q_long = width_q_long*1e9
let width_q_b = width_q_b*1e9
foreach width wr_width_q_ns wr_width_st_ns width_st_clear width_q_long
  let latch_errors = latch_errors + ($width lt 3) + ($width gt 10)
end
let latch_errors = latch_errors + (abs(width_q_b - wr_width_q_ns) gt 0.5)

* NO OTHER PULSE
* windows skip the four pulses above and include the trip during st_int at 550 ns
meas tran quiet1 max v(wr) from=110n to=295n
meas tran quiet2 max v(wr) from=320n to=495n
meas tran quiet3 max v(wr) from=520n to=995n
meas tran quiet4 max v(wr) from=1020n to=1595n
meas tran quiet5 max v(wr) from=1620n to=1750n
let latch_errors = latch_errors + (quiet1 gt 0.1*vsup) + (quiet2 gt 0.1*vsup) + (quiet3 gt 0.1*vsup)
let latch_errors = latch_errors + (quiet4 gt 0.1*vsup) + (quiet5 gt 0.1*vsup)

* LEVELS
* rows: integrating, tripped, start after trip, integrating, start untripped, integrating, after long trip
compose check_time values 250n 400n 600n 800n 1100n 1300n 1700n
compose q_level values 0 1 0 0 0 0 1
compose rst_b_level values 1 0 0 1 0 1 0
let k = 0
while k < 7
  let at_time = check_time[k]
  meas tran q_now find v(q) at=$&at_time
  meas tran en_now find v(en) at=$&at_time
  meas tran rst_b_now find v(rst_b) at=$&at_time
  let latch_errors = latch_errors + (abs(q_now - q_level[k]*vsup) gt 0.01*vsup)
  let latch_errors = latch_errors + (abs(en_now - (1 - q_level[k])*vsup) gt 0.01*vsup)
  let latch_errors = latch_errors + (abs(rst_b_now - rst_b_level[k]*vsup) gt 0.01*vsup)
  let k = k + 1
end

* IDLE SUPPLY
meas tran idle_current avg i(vpix) from=1400n to=1590n
let idle_current_na = abs(idle_current)*1e9
meas tran trip_charge integ i(vpix) from=295n to=345n
let write_charge_fc = (abs(trip_charge) - abs(idle_current)*50e-9)*1e15

echo "wr_width_q_ns = $&wr_width_q_ns"
echo "wr_width_st_ns = $&wr_width_st_ns"
echo "latch_errors = $&latch_errors"
echo "idle_current_na = $&idle_current_na"
echo "write_charge_fc = $&write_charge_fc"
.endc
.end
