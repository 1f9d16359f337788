over-range codes from memories started at 0x00 and at mid-rail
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
Xdrive clk st_int rst_n 0 frame_drive
Xbus clk st_int rst_n g0 g1 g2 g3 g4 g5 g6 g7 blank vdd_bus 0 gray_bus

* PHOTODIODES
* Pixels 0 and 2 see 0.3 nA and never trip. Pixels 1 and 3 see 1.2 uA, a hundred times the top of
* the low range, and trip right after the release.
Ipd0 pd0 0 0.3n
Ipd1 pd1 0 1.2u
Ipd2 pd2 0 0.3n
Ipd3 pd3 0 1.2u
Cpd0 pd0 0 10f
Cpd1 pd1 0 10f
Cpd2 pd2 0 10f
Cpd3 pd3 0 10f

* MEMORY START
* Pixels 0 and 3 start at 0x00, pixels 1 and 2 at mid-rail. Only the second frame is read, after a
* real start pulse has preset every memory.
.ic
+ v(xcol.xpix0.xbit0.bit)=0 v(xcol.xpix0.xbit0.bit_b)=1.2
+ v(xcol.xpix0.xbit1.bit)=0 v(xcol.xpix0.xbit1.bit_b)=1.2
+ v(xcol.xpix0.xbit2.bit)=0 v(xcol.xpix0.xbit2.bit_b)=1.2
+ v(xcol.xpix0.xbit3.bit)=0 v(xcol.xpix0.xbit3.bit_b)=1.2
+ v(xcol.xpix0.xbit4.bit)=0 v(xcol.xpix0.xbit4.bit_b)=1.2
+ v(xcol.xpix0.xbit5.bit)=0 v(xcol.xpix0.xbit5.bit_b)=1.2
+ v(xcol.xpix0.xbit6.bit)=0 v(xcol.xpix0.xbit6.bit_b)=1.2
+ v(xcol.xpix0.xbit7.bit)=0 v(xcol.xpix0.xbit7.bit_b)=1.2
+ v(xcol.xpix1.xbit0.bit)=0.55 v(xcol.xpix1.xbit0.bit_b)=0.55
+ v(xcol.xpix1.xbit1.bit)=0.55 v(xcol.xpix1.xbit1.bit_b)=0.55
+ v(xcol.xpix1.xbit2.bit)=0.55 v(xcol.xpix1.xbit2.bit_b)=0.55
+ v(xcol.xpix1.xbit3.bit)=0.55 v(xcol.xpix1.xbit3.bit_b)=0.55
+ v(xcol.xpix1.xbit4.bit)=0.55 v(xcol.xpix1.xbit4.bit_b)=0.55
+ v(xcol.xpix1.xbit5.bit)=0.55 v(xcol.xpix1.xbit5.bit_b)=0.55
+ v(xcol.xpix1.xbit6.bit)=0.55 v(xcol.xpix1.xbit6.bit_b)=0.55
+ v(xcol.xpix1.xbit7.bit)=0.55 v(xcol.xpix1.xbit7.bit_b)=0.55
+ v(xcol.xpix2.xbit0.bit)=0.55 v(xcol.xpix2.xbit0.bit_b)=0.55
+ v(xcol.xpix2.xbit1.bit)=0.55 v(xcol.xpix2.xbit1.bit_b)=0.55
+ v(xcol.xpix2.xbit2.bit)=0.55 v(xcol.xpix2.xbit2.bit_b)=0.55
+ v(xcol.xpix2.xbit3.bit)=0.55 v(xcol.xpix2.xbit3.bit_b)=0.55
+ v(xcol.xpix2.xbit4.bit)=0.55 v(xcol.xpix2.xbit4.bit_b)=0.55
+ v(xcol.xpix2.xbit5.bit)=0.55 v(xcol.xpix2.xbit5.bit_b)=0.55
+ v(xcol.xpix2.xbit6.bit)=0.55 v(xcol.xpix2.xbit6.bit_b)=0.55
+ v(xcol.xpix2.xbit7.bit)=0.55 v(xcol.xpix2.xbit7.bit_b)=0.55
+ v(xcol.xpix3.xbit0.bit)=0 v(xcol.xpix3.xbit0.bit_b)=1.2
+ v(xcol.xpix3.xbit1.bit)=0 v(xcol.xpix3.xbit1.bit_b)=1.2
+ v(xcol.xpix3.xbit2.bit)=0 v(xcol.xpix3.xbit2.bit_b)=1.2
+ v(xcol.xpix3.xbit3.bit)=0 v(xcol.xpix3.xbit3.bit_b)=1.2
+ v(xcol.xpix3.xbit4.bit)=0 v(xcol.xpix3.xbit4.bit_b)=1.2
+ v(xcol.xpix3.xbit5.bit)=0 v(xcol.xpix3.xbit5.bit_b)=1.2
+ v(xcol.xpix3.xbit6.bit)=0 v(xcol.xpix3.xbit6.bit_b)=1.2
+ v(xcol.xpix3.xbit7.bit)=0 v(xcol.xpix3.xbit7.bit_b)=1.2
* READ SEQUENCE
Vpre pre_src 0 pwl(0.0000u {vdd} 26.5000u {vdd} 26.5005u 0 26.5400u 0 26.5405u {vdd}
+ 26.6000u {vdd} 26.6005u 0 26.6400u 0 26.6405u {vdd} 26.7000u {vdd} 26.7005u 0 26.7400u 0
+ 26.7405u {vdd} 26.8000u {vdd} 26.8005u 0 26.8400u 0 26.8405u {vdd} 58.5000u {vdd}
+ 58.5005u 0 58.5400u 0 58.5405u {vdd} 58.6000u {vdd} 58.6005u 0 58.6400u 0 58.6405u {vdd}
+ 58.7000u {vdd} 58.7005u 0 58.7400u 0 58.7405u {vdd} 58.8000u {vdd} 58.8005u 0 58.8400u 0
+ 58.8405u {vdd})
Rpre pre_src pre_b 300
Vsense sense_src 0 pwl(0.0000u 0 26.5600u 0 26.5605u {vdd} 26.5800u {vdd} 26.5805u 0
+ 26.6600u 0 26.6605u {vdd} 26.6800u {vdd} 26.6805u 0 26.7600u 0 26.7605u {vdd} 26.7800u
+ {vdd} 26.7805u 0 26.8600u 0 26.8605u {vdd} 26.8800u {vdd} 26.8805u 0 58.5600u 0 58.5605u
+ {vdd} 58.5800u {vdd} 58.5805u 0 58.6600u 0 58.6605u {vdd} 58.6800u {vdd} 58.6805u 0
+ 58.7600u 0 58.7605u {vdd} 58.7800u {vdd} 58.7805u 0 58.8600u 0 58.8605u {vdd} 58.8800u
+ {vdd} 58.8805u 0)
Rsense sense_src sense 300
Vrs0 rs0_src 0 pwl(0.0000u 0 26.5400u 0 26.5405u {vdd} 26.5800u {vdd} 26.5805u 0 58.5400u
+ 0 58.5405u {vdd} 58.5800u {vdd} 58.5805u 0)
Rrs0 rs0_src rs0 300
Vrs1 rs1_src 0 pwl(0.0000u 0 26.6400u 0 26.6405u {vdd} 26.6800u {vdd} 26.6805u 0 58.6400u
+ 0 58.6405u {vdd} 58.6800u {vdd} 58.6805u 0)
Rrs1 rs1_src rs1 300
Vrs2 rs2_src 0 pwl(0.0000u 0 26.7400u 0 26.7405u {vdd} 26.7800u {vdd} 26.7805u 0 58.7400u
+ 0 58.7405u {vdd} 58.7800u {vdd} 58.7805u 0)
Rrs2 rs2_src rs2 300
Vrs3 rs3_src 0 pwl(0.0000u 0 26.8400u 0 26.8405u {vdd} 26.8800u {vdd} 26.8805u 0 58.8400u
+ 0 58.8405u {vdd} 58.8800u {vdd} 58.8805u 0)
Rrs3 rs3_src rs3 300

Xcol pd0 pd1 pd2 pd3 vc vref ibias st_int range g0 g1 g2 g3 g4 g5 g6 g7 rs0 rs1 rs2 rs3
+ pre_b sense dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 vdd 0 column

.save v(half) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)

.control
tran 10n 59u
meas tran half_level find v(half) at=1u

* SECOND FRAME: 0x80 (Gray 255) from the dark pixels, 0x00 from the bright ones
let expected = vector(4)
let expected[0] = 128
let expected[1] = 0
let expected[2] = 128
let expected[3] = 0
let weight = vector(8)
compose weight values 1 2 4 8 16 32 64 128
let overrange_errors = 0
foreach pixel 0 1 2 3
  let t_read = 58.5u + 0.1u*$pixel + 95n
  let readout = 0
  foreach bit 0 1 2 3 4 5 6 7
    meas tran level find v(dout$bit) at=$&t_read
    if level gt half_level
      let readout = readout + weight[$bit]
    end
  end
  if readout ne expected[$pixel]
    let overrange_errors = overrange_errors + 1
  end
  echo "pixel $pixel reads Gray $&readout"
end
print overrange_errors
.endc
.end
