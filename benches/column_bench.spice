column readout, two frames with exchanged currents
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
Vrange range_src 0 0
Rrange range_src range 300
Bhalf half 0 v=v(vdd)/2

* CLOCKS AND BUS
* Blanking is cut to 14 counts, enough for the four reads, to shorten the run.
Xdrive clk st_int rst_n 0 frame_drive period=27u
Xbus clk st_int rst_n g0 g1 g2 g3 g4 g5 g6 g7 blank vdd_bus 0 gray_bus

* PHOTODIODES
* Pixels 0 and 1 give Gray 0x55 and 0xAA at typical, 2 and 3 give 0x33 and 0xCC. Each current
* puts the trip near the middle of its code's clock period at typical, from the trip times of a
* first run (trip time 0.405 us + 20.15 us nA / I). The currents are exchanged in pairs while the
* second start pulse holds every node.
Ipd0 pd0 0 pwl(0 {i55} 27.1u {i55} 27.11u {iaa})
Ipd1 pd1 0 pwl(0 {iaa} 27.1u {iaa} 27.11u {i55})
Ipd2 pd2 0 pwl(0 {i33} 27.1u {i33} 27.11u {icc})
Ipd3 pd3 0 pwl(0 {icc} 27.1u {icc} 27.11u {i33})
Cpd0 pd0 0 10f
Cpd1 pd1 0 10f
Cpd2 pd2 0 10f
Cpd3 pd3 0 10f
.param i55=2.007n iaa=0.995n i33=6.17n icc=1.50n

* READ SEQUENCE
Vpre pre_src 0 pwl(0.0000u {vdd} 26.0000u {vdd} 26.0005u 0 26.0400u 0 26.0405u {vdd}
+ 26.1000u {vdd} 26.1005u 0 26.1400u 0 26.1405u {vdd} 26.2000u {vdd} 26.2005u 0 26.2400u 0
+ 26.2405u {vdd} 26.3000u {vdd} 26.3005u 0 26.3400u 0 26.3405u {vdd} 53.0000u {vdd}
+ 53.0005u 0 53.0400u 0 53.0405u {vdd} 53.1000u {vdd} 53.1005u 0 53.1400u 0 53.1405u {vdd}
+ 53.2000u {vdd} 53.2005u 0 53.2400u 0 53.2405u {vdd} 53.3000u {vdd} 53.3005u 0 53.3400u 0
+ 53.3405u {vdd})
Rpre pre_src pre_b 300
Vsense sense_src 0 pwl(0.0000u 0 26.0600u 0 26.0605u {vdd} 26.0800u {vdd} 26.0805u 0
+ 26.1600u 0 26.1605u {vdd} 26.1800u {vdd} 26.1805u 0 26.2600u 0 26.2605u {vdd} 26.2800u
+ {vdd} 26.2805u 0 26.3600u 0 26.3605u {vdd} 26.3800u {vdd} 26.3805u 0 53.0600u 0 53.0605u
+ {vdd} 53.0800u {vdd} 53.0805u 0 53.1600u 0 53.1605u {vdd} 53.1800u {vdd} 53.1805u 0
+ 53.2600u 0 53.2605u {vdd} 53.2800u {vdd} 53.2805u 0 53.3600u 0 53.3605u {vdd} 53.3800u
+ {vdd} 53.3805u 0)
Rsense sense_src sense 300
Vrs0 rs0_src 0 pwl(0.0000u 0 26.0400u 0 26.0405u {vdd} 26.0800u {vdd} 26.0805u 0 53.0400u
+ 0 53.0405u {vdd} 53.0800u {vdd} 53.0805u 0)
Rrs0 rs0_src rs0 300
Vrs1 rs1_src 0 pwl(0.0000u 0 26.1400u 0 26.1405u {vdd} 26.1800u {vdd} 26.1805u 0 53.1400u
+ 0 53.1405u {vdd} 53.1800u {vdd} 53.1805u 0)
Rrs1 rs1_src rs1 300
Vrs2 rs2_src 0 pwl(0.0000u 0 26.2400u 0 26.2405u {vdd} 26.2800u {vdd} 26.2805u 0 53.2400u
+ 0 53.2405u {vdd} 53.2800u {vdd} 53.2805u 0)
Rrs2 rs2_src rs2 300
Vrs3 rs3_src 0 pwl(0.0000u 0 26.3400u 0 26.3405u {vdd} 26.3800u {vdd} 26.3805u 0 53.3400u
+ 0 53.3405u {vdd} 53.3800u {vdd} 53.3805u 0)
Rrs3 rs3_src rs3 300

Xcol pd0 pd1 pd2 pd3 vc vref ibias st_int range g0 g1 g2 g3 g4 g5 g6 g7 rs0 rs1 rs2 rs3
+ pre_b sense dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 vdd 0 column

.save v(half) v(vc) v(g0) v(g1) v(g2) v(g3) v(g4) v(g5) v(g6) v(g7)
+ v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
+ v(pd0) v(pd1) v(pd2) v(pd3) v(xcol.xpix0.q) v(xcol.xpix1.q) v(xcol.xpix2.q) v(xcol.xpix3.q)

.control
tran 10n 53.5u

* LEVELS AND WEIGHTS
meas tran half_level find v(half) at=1u
let weight = vector(8)
let weight[0] = 1
let weight[1] = 2
let weight[2] = 4
let weight[3] = 8
let weight[4] = 16
let weight[5] = 32
let weight[6] = 64
let weight[7] = 128
let codes = vector(4)
let bit_errors = 0
let conversion_faults = 0

foreach frame 0 1
  if $frame eq 0
    let frame_start = 0.25u
    let read_start = 26.0u
  else
    let frame_start = 27.25u
    let read_start = 53.0u
  end

  foreach pixel 0 1 2 3

    * ONE TRIP, HELD AT VC
    * A second rise of q within the frame would be a second conversion. Edges closer than 20 ns to
    * the first are taken as the same one, because the simulator can step over its own latch.
    meas tran t_trip when v(xcol.xpix{$pixel}.q)=v(half) rise=1 td=$&frame_start
    let td_second = t_trip + 20n
    let t_second = 1
    meas tran t_second when v(xcol.xpix{$pixel}.q)=v(half) rise=1 td=$&td_second
    let t_hold = read_start - 0.1u
    meas tran node_level find v(pd$pixel) at=$&t_hold
    meas tran vc_level find v(vc) at=$&t_hold
    if t_trip gt read_start
      let conversion_faults = conversion_faults + 1
      echo "fault: frame $frame pixel $pixel did not trip before its read"
    end
    if t_second lt read_start
      let conversion_faults = conversion_faults + 1
      echo "fault: frame $frame pixel $pixel tripped twice"
    end
    if node_level lt vc_level - 0.02
      let conversion_faults = conversion_faults + 1
      echo "fault: frame $frame pixel $pixel not held at vc"
    end

    * BUS JUST BEFORE AND AFTER THE WRITE
    let t_before = t_trip - 20n
    let t_after = t_trip + 30n
    let before = 0
    let after = 0
    foreach bit 0 1 2 3 4 5 6 7
      meas tran level find v(g$bit) at=$&t_before
      if level gt half_level
        let before = before + weight[$bit]
      end
      meas tran level find v(g$bit) at=$&t_after
      if level gt half_level
        let after = after + weight[$bit]
      end
    end

    * READ BACK
    let t_read = read_start + 0.1u*$pixel + 95n
    let readout = 0
    foreach bit 0 1 2 3 4 5 6 7
      meas tran level find v(dout$bit) at=$&t_read
      if level gt half_level
        let readout = readout + weight[$bit]
      end
    end

    * BIT ERRORS AGAINST EITHER BUS VALUE
    let errors_before = 0
    let errors_after = 0
    let rest_read = readout
    let rest_before = before
    let rest_after = after
    let code = 0
    let previous = 0
    let b = 7
    while b ge 0
      let bit_read = 0
      let bit_before = 0
      let bit_after = 0
      if rest_read ge weight[b]
        let bit_read = 1
        let rest_read = rest_read - weight[b]
      end
      if rest_before ge weight[b]
        let bit_before = 1
        let rest_before = rest_before - weight[b]
      end
      if rest_after ge weight[b]
        let bit_after = 1
        let rest_after = rest_after - weight[b]
      end
      let errors_before = errors_before + abs(bit_read - bit_before)
      let errors_after = errors_after + abs(bit_read - bit_after)
      let previous = abs(previous - bit_read)
      let code = code + previous*weight[b]
      let b = b - 1
    end
    if errors_before lt errors_after
      let bit_errors = bit_errors + errors_before
    else
      let bit_errors = bit_errors + errors_after
    end
    let codes[$pixel] = code
    echo "frame $frame pixel $pixel: trip at $&t_trip s, bus Gray $&before then $&after, read Gray $&readout, code $&code"
  end

  * CODES ORDERED BY CURRENT
  * The first frame orders the pixels 2, 0, 3, 1 from bright to dark, and the second 3, 1, 2, 0.
  if $frame eq 0
    let order_faults = (codes[2] ge codes[0]) + (codes[0] ge codes[3]) + (codes[3] ge codes[1])
  else
    let order_faults = (codes[3] ge codes[1]) + (codes[1] ge codes[2]) + (codes[2] ge codes[0])
  end
  let conversion_faults = conversion_faults + order_faults
end

print bit_errors conversion_faults
.endc
.end
