pixel supply current at 1 nA in the low range
.include benches/frame_drive.spice
.include benches/gray_bus.spice

* SUPPLIES AND REFERENCES
Vdd vdd 0 {vdd}
Vbus vdd_bus 0 {vdd}
Vvc vc_src 0 {vc}
Rvc vc_src vc 100
Vvref vref_src 0 {vref}
Rvref vref_src vref 100
Vbias vbias 0 {vdd}
Ibias vbias ibias 500n
Xbias ibias vbn vbias 0 bias_ref
Vrange range 0 0
Vrs rs 0 0
Vbl blsup 0 {vdd}
Bhalf half 0 v=v(vdd)/2

* CLOCKS AND BUS
Xdrive clk st_int rst_n 0 frame_drive
Xbus clk st_int rst_n g0 g1 g2 g3 g4 g5 g6 g7 blank vdd_bus 0 gray_bus
XCg0 g0 0 cparasitic c=20f
XCg1 g1 0 cparasitic c=20f
XCg2 g2 0 cparasitic c=20f
XCg3 g3 0 cparasitic c=20f
XCg4 g4 0 cparasitic c=20f
XCg5 g5 0 cparasitic c=20f
XCg6 g6 0 cparasitic c=20f
XCg7 g7 0 cparasitic c=20f

* PIXEL
Ipd0 pd0 0 1n
Cpd0 pd0 0 10f
Xpix0 pd0 vc vref vbn st_int range g0 g1 g2 g3 g4 g5 g6 g7 rs bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 vdd 0 pixel
Rbl0 bl0 blsup 10k
Rbl1 bl1 blsup 10k
Rbl2 bl2 blsup 10k
Rbl3 bl3 blsup 10k
Rbl4 bl4 blsup 10k
Rbl5 bl5 blsup 10k
Rbl6 bl6 blsup 10k
Rbl7 bl7 blsup 10k

.save i(vdd) i(vbus) i(vbias) v(st_int) v(half) v(xpix0.q) v(xpix0.trip) v(pd0)

.control
tran 10n 32.3u

* ONE FRAME, FROM START TO START
* The bus is shared by every pixel of an array, but this bench has one pixel, so the whole bus
* current is charged to it. The bias branch serves a column of 16 pixels, and a sixteenth of it is.
meas tran t_from when v(st_int)=v(half) fall=1
meas tran t_to when v(st_int)=v(half) fall=2
meas tran q_pixel integ i(vdd) from=t_from to=t_to
meas tran q_bus integ i(vbus) from=t_from to=t_to
meas tran q_bias integ i(vbias) from=t_from to=t_to
let pixel_ua = abs(q_pixel)/(t_to - t_from)*1e6
let bus_ua = abs(q_bus)/(t_to - t_from)*1e6
let bias_ua = abs(q_bias)/(t_to - t_from)*1e6/16
let supply_current_ua = pixel_ua + bus_ua + bias_ua
print pixel_ua bus_ua bias_ua supply_current_ua
set latches = ( 0 )
set frames = ( 1 )
let releases = t_from
.endc

.include benches/trip_check.spice
.end
