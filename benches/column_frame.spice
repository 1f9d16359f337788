column of four pixels, one frame after a counter reset, then four reads
* Every pixel starts with the code that it held before. The start writes Gray(255) = 0x80 into every
* memory and the trip writes the code on the bus, so a bit set in both the start memory and the code
* is written 1 to 0 to 1, and bit 7 clear in both is written 0 to 1 to 0. Pixel 0 (0x55) and pixel 1
* (0x2A) cover every bit both ways between them. Pixel 2 is dark and starts as at power-up (latch
* clear, memory 0x7F), so its read shows the preset. Currents put each trip mid-period at typical.

* PHOTODIODES
* trips at Gray 0x55 (code 102)
Ipd0 pd0 0 2.013n
Cpd0 pd0 0 10f
* trips at Gray 0x2A (code 51)
Ipd1 pd1 0 4.093n
Cpd1 pd1 0 10f
* dark, never trips
Ipd2 pd2 0 0.3n
Cpd2 pd2 0 10f
* trips at Gray 0xAA (code 204)
Ipd3 pd3 0 0.9947n
Cpd3 pd3 0 10f

* LOW RANGE
Vrange range_src 0 0

* START STATE
.ic v(xpix0.xbit0.bit)={vdd} v(xpix0.xbit0.bit_b)=0 v(xpix0.xbit1.bit)=0 v(xpix0.xbit1.bit_b)={vdd}
+ v(xpix0.xbit2.bit)={vdd} v(xpix0.xbit2.bit_b)=0 v(xpix0.xbit3.bit)=0 v(xpix0.xbit3.bit_b)={vdd}
+ v(xpix0.xbit4.bit)={vdd} v(xpix0.xbit4.bit_b)=0 v(xpix0.xbit5.bit)=0 v(xpix0.xbit5.bit_b)={vdd}
+ v(xpix0.xbit6.bit)={vdd} v(xpix0.xbit6.bit_b)=0 v(xpix0.xbit7.bit)=0 v(xpix0.xbit7.bit_b)={vdd}
+ v(xpix0.q)={vdd} v(xpix0.xlatch.qb)=0
.ic v(xpix1.xbit0.bit)=0 v(xpix1.xbit0.bit_b)={vdd} v(xpix1.xbit1.bit)={vdd} v(xpix1.xbit1.bit_b)=0
+ v(xpix1.xbit2.bit)=0 v(xpix1.xbit2.bit_b)={vdd} v(xpix1.xbit3.bit)={vdd} v(xpix1.xbit3.bit_b)=0
+ v(xpix1.xbit4.bit)=0 v(xpix1.xbit4.bit_b)={vdd} v(xpix1.xbit5.bit)={vdd} v(xpix1.xbit5.bit_b)=0
+ v(xpix1.xbit6.bit)=0 v(xpix1.xbit6.bit_b)={vdd} v(xpix1.xbit7.bit)=0 v(xpix1.xbit7.bit_b)={vdd}
+ v(xpix1.q)={vdd} v(xpix1.xlatch.qb)=0
.ic v(xpix2.xbit0.bit)={vdd} v(xpix2.xbit0.bit_b)=0 v(xpix2.xbit1.bit)={vdd} v(xpix2.xbit1.bit_b)=0
+ v(xpix2.xbit2.bit)={vdd} v(xpix2.xbit2.bit_b)=0 v(xpix2.xbit3.bit)={vdd} v(xpix2.xbit3.bit_b)=0
+ v(xpix2.xbit4.bit)={vdd} v(xpix2.xbit4.bit_b)=0 v(xpix2.xbit5.bit)={vdd} v(xpix2.xbit5.bit_b)=0
+ v(xpix2.xbit6.bit)={vdd} v(xpix2.xbit6.bit_b)=0 v(xpix2.xbit7.bit)=0 v(xpix2.xbit7.bit_b)={vdd}
+ v(xpix2.q)=0 v(xpix2.xlatch.qb)={vdd} v(pd2)=0.85
.ic v(xpix3.xbit0.bit)={vdd} v(xpix3.xbit0.bit_b)=0 v(xpix3.xbit1.bit)=0 v(xpix3.xbit1.bit_b)={vdd}
+ v(xpix3.xbit2.bit)={vdd} v(xpix3.xbit2.bit_b)=0 v(xpix3.xbit3.bit)=0 v(xpix3.xbit3.bit_b)={vdd}
+ v(xpix3.xbit4.bit)={vdd} v(xpix3.xbit4.bit_b)=0 v(xpix3.xbit5.bit)=0 v(xpix3.xbit5.bit_b)={vdd}
+ v(xpix3.xbit6.bit)={vdd} v(xpix3.xbit6.bit_b)=0 v(xpix3.xbit7.bit)=0 v(xpix3.xbit7.bit_b)={vdd}
+ v(xpix3.q)={vdd} v(xpix3.xlatch.qb)=0

.control
echo "plan 0 lit"
echo "plan 1 lit"
echo "plan 2 dark"
echo "plan 3 lit"
.endc

.include benches/frame_read.spice
.end
