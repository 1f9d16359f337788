* ONE FRAME AND FOUR READS OF THE COLUMN
* Included by the column and over-range decks, which give the photodiodes Ipd0 to Ipd3, the range
* source Vrange and the start states of the pixels.
.include benches/frame_drive.spice
.include benches/gray_bus.spice
.include benches/column.spice

* SUPPLIES AND REFERENCES
Vdd vdd 0 {vdd}
Vbus vdd_bus 0 {vdd}
Vvc vc_src 0 {vc}
Rvc vc_src vc 100
Vvref vref_src 0 {vref}
Rvref vref_src vref 100
Ibias vdd ibias 500n
Rrange range_src range 300

* CLOCK, COUNTER RESET, START AND BUS
Xdrive clk st_int rst_n 0 frame_start
Xbus clk st_int rst_n g0 g1 g2 g3 g4 g5 g6 g7 blank vdd_bus 0 gray_bus

* READ SEQUENCE
* From 26.0 us, after the counter has blanked at 25.8 us, one pixel every 100 ns: precharge for
* 40 ns, rs for 40 ns, sense from 60 to 80 ns. Each control has 300 ohm and 0.5 ns edges.
Vpre_b pre_b_src 0 pulse({vdd} 0 26u 0.5n 0.5n 39.5n 100n)
Rpre_b pre_b_src pre_b 300
Vsense sense_src 0 pulse(0 {vdd} 26.06u 0.5n 0.5n 19.5n 100n)
Rsense sense_src sense 300
Vrs0 rs0_src 0 pulse(0 {vdd} 26.04u 0.5n 0.5n 39.5n 1)
Rrs0 rs0_src rs0 300
Vrs1 rs1_src 0 pulse(0 {vdd} 26.14u 0.5n 0.5n 39.5n 1)
Rrs1 rs1_src rs1 300
Vrs2 rs2_src 0 pulse(0 {vdd} 26.24u 0.5n 0.5n 39.5n 1)
Rrs2 rs2_src rs2 300
Vrs3 rs3_src 0 pulse(0 {vdd} 26.34u 0.5n 0.5n 39.5n 1)
Rrs3 rs3_src rs3 300

* Between reads a bit line is held only by its keeper, so it starts precharged. Left to the operating
* point, some memory states gave no operating point at all.
.ic v(bl0)={vdd} v(bl1)={vdd} v(bl2)={vdd} v(bl3)={vdd}
+ v(bl4)={vdd} v(bl5)={vdd} v(bl6)={vdd} v(bl7)={vdd}
+ v(dout0)=0 v(dout1)=0 v(dout2)=0 v(dout3)=0 v(dout4)=0 v(dout5)=0 v(dout6)=0 v(dout7)=0

* half supply, for the logic levels read below
.csparam half={vdd/2}

.save v(vc) v(g0) v(g1) v(g2) v(g3) v(g4) v(g5) v(g6) v(g7)
+ v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
+ v(pd0) v(pd1) v(pd2) v(pd3) v(xpix0.q) v(xpix1.q) v(xpix2.q) v(xpix3.q)
+ v(xpix0.trip) v(xpix1.trip) v(xpix2.trip) v(xpix3.trip) v(st_int)

* Gear integration, as the configuration sets. Trapezoidal integration took a quarter fewer time
* points, but with xtrtol=7 it stopped with "timestep too small" after a clock edge on other currents.

.control
* XSPICE cuts trtol to 1 for the whole circuit once an A device is in it, which doubled the
* time points at every bus edge. xtrtol keeps the default of the decks without A devices.
* The step is held to 5 ns. With 100 ns, steps that crossed a clock edge were taken back behind
* the counter's time, and at ss_cold the run stopped at a bus edge with "timestep too small".
set xtrtol=7
tran 5n 26.45u
rusage time traniter tranpoints
compose weight values 1 2 4 8 16 32 64 128
foreach pixel 0 1 2 3

  * TRIP AND HOLD
  let t_trip = -1
  let q_held = -1
  let before = -1
  let after = -1
  meas tran q_peak max v(xpix{$pixel}.q) from=255n to=25.95u
  if q_peak gt half
    meas tran t_trip when v(xpix{$pixel}.q)=$&half rise=1 td=255n
    let t_settled = t_trip + 20n
    meas tran q_held min v(xpix{$pixel}.q) from=$&t_settled to=25.95u

    * BUS JUST BEFORE AND AFTER THE WRITE
    let t_before = t_trip - 20n
    let t_after = t_trip + 30n
    let before = 0
    let after = 0
    foreach bit 0 1 2 3 4 5 6 7
      meas tran level find v(g$bit) at=$&t_before
      if level gt half
        let before = before + weight[$bit]
      end
      meas tran level find v(g$bit) at=$&t_after
      if level gt half
        let after = after + weight[$bit]
      end
    end
  end
  meas tran node_level find v(pd$pixel) at=25.9u
  meas tran vc_level find v(vc) at=25.9u

  * READ BACK
  let t_read = 26u + 100n*$pixel + 95n
  let readout = 0
  foreach bit 0 1 2 3 4 5 6 7
    meas tran level find v(dout$bit) at=$&t_read
    if level gt half
      let readout = readout + weight[$bit]
    end
  end
  let current = @ipd$pixel[dc]
  echo "pixel $pixel current $&current trip $&t_trip held $&q_held node $&node_level vc $&vc_level before $&before after $&after read $&readout"
end
meas tran t_release when v(st_int)=$&half fall=1
set latches = ( 0 1 2 3 )
set frames = ( 1 )
let releases = t_release
echo "deck complete"
.endc

.include benches/trip_check.spice
