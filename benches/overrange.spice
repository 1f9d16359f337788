over-range codes of the column, one frame after a counter reset, then four reads
* Two dark pixels at 0.3 nA must read Gray(255) and two at 1.2 uA, a hundred times the range, must
* read Gray(0). Their memories start at 0x00 and with both latch nodes at mid-rail. The bright
* pixels start with their latch set, because a clear latch would let them trip and write the reset
* bus before the start pulse.

* PHOTODIODES
Ipd0 pd0 0 0.3n
Cpd0 pd0 0 10f
Ipd1 pd1 0 1.2u
Cpd1 pd1 0 10f
Ipd2 pd2 0 0.3n
Cpd2 pd2 0 10f
Ipd3 pd3 0 1.2u
Cpd3 pd3 0 10f

* LOW RANGE
Vrange range_src 0 0

* START STATE
.ic v(xpix0.xbit0.bit)=0 v(xpix0.xbit0.bit_b)={vdd} v(xpix0.xbit1.bit)=0 v(xpix0.xbit1.bit_b)={vdd}
+ v(xpix0.xbit2.bit)=0 v(xpix0.xbit2.bit_b)={vdd} v(xpix0.xbit3.bit)=0 v(xpix0.xbit3.bit_b)={vdd}
+ v(xpix0.xbit4.bit)=0 v(xpix0.xbit4.bit_b)={vdd} v(xpix0.xbit5.bit)=0 v(xpix0.xbit5.bit_b)={vdd}
+ v(xpix0.xbit6.bit)=0 v(xpix0.xbit6.bit_b)={vdd} v(xpix0.xbit7.bit)=0 v(xpix0.xbit7.bit_b)={vdd}
+ v(xpix0.q)=0 v(xpix0.xlatch.qb)={vdd} v(pd0)=0.85
.ic v(xpix1.xbit0.bit)={vdd/2} v(xpix1.xbit0.bit_b)={vdd/2} v(xpix1.xbit1.bit)={vdd/2} v(xpix1.xbit1.bit_b)={vdd/2}
+ v(xpix1.xbit2.bit)={vdd/2} v(xpix1.xbit2.bit_b)={vdd/2} v(xpix1.xbit3.bit)={vdd/2} v(xpix1.xbit3.bit_b)={vdd/2}
+ v(xpix1.xbit4.bit)={vdd/2} v(xpix1.xbit4.bit_b)={vdd/2} v(xpix1.xbit5.bit)={vdd/2} v(xpix1.xbit5.bit_b)={vdd/2}
+ v(xpix1.xbit6.bit)={vdd/2} v(xpix1.xbit6.bit_b)={vdd/2} v(xpix1.xbit7.bit)={vdd/2} v(xpix1.xbit7.bit_b)={vdd/2}
+ v(xpix1.q)={vdd} v(xpix1.xlatch.qb)=0
.ic v(xpix2.xbit0.bit)={vdd/2} v(xpix2.xbit0.bit_b)={vdd/2} v(xpix2.xbit1.bit)={vdd/2} v(xpix2.xbit1.bit_b)={vdd/2}
+ v(xpix2.xbit2.bit)={vdd/2} v(xpix2.xbit2.bit_b)={vdd/2} v(xpix2.xbit3.bit)={vdd/2} v(xpix2.xbit3.bit_b)={vdd/2}
+ v(xpix2.xbit4.bit)={vdd/2} v(xpix2.xbit4.bit_b)={vdd/2} v(xpix2.xbit5.bit)={vdd/2} v(xpix2.xbit5.bit_b)={vdd/2}
+ v(xpix2.xbit6.bit)={vdd/2} v(xpix2.xbit6.bit_b)={vdd/2} v(xpix2.xbit7.bit)={vdd/2} v(xpix2.xbit7.bit_b)={vdd/2}
+ v(xpix2.q)=0 v(xpix2.xlatch.qb)={vdd} v(pd2)=0.85
.ic v(xpix3.xbit0.bit)=0 v(xpix3.xbit0.bit_b)={vdd} v(xpix3.xbit1.bit)=0 v(xpix3.xbit1.bit_b)={vdd}
+ v(xpix3.xbit2.bit)=0 v(xpix3.xbit2.bit_b)={vdd} v(xpix3.xbit3.bit)=0 v(xpix3.xbit3.bit_b)={vdd}
+ v(xpix3.xbit4.bit)=0 v(xpix3.xbit4.bit_b)={vdd} v(xpix3.xbit5.bit)=0 v(xpix3.xbit5.bit_b)={vdd}
+ v(xpix3.xbit6.bit)=0 v(xpix3.xbit6.bit_b)={vdd} v(xpix3.xbit7.bit)=0 v(xpix3.xbit7.bit_b)={vdd}
+ v(xpix3.q)={vdd} v(xpix3.xlatch.qb)=0

.control
echo "plan 0 dark"
echo "plan 1 bright"
echo "plan 2 dark"
echo "plan 3 bright"
.endc

.include benches/frame_read.spice
.end
