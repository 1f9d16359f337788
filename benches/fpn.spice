pixel gain over six low-range currents
* One pixel sees the six currents in six short frames, brightest first, with the bus held still.
* The trip time of each frame runs from the fall of st_int to the rise of q.

* SUPPLIES AND REFERENCES
Vdd vdd 0 {vdd}
Vvc vc_src 0 {vc}
Rvc vc_src vc 100
Cvc vc 0 1p
Vvref vref_src 0 {vref}
Rvref vref_src vref 100
Cvref vref 0 1p
Ibias vdd ibias 500n
Xbias ibias vbn vdd 0 bias_ref
Bhalf half 0 v=v(vdd)/2

* FRAMES
Vst st_src 0 pwl(0 {vdd} 0.25u {vdd} 0.2505u 0
+ 3.25u 0 3.2505u {vdd} 3.45u {vdd} 3.4505u 0
+ 7.95u 0 7.9505u {vdd} 8.15u {vdd} 8.1505u 0
+ 14.65u 0 14.6505u {vdd} 14.85u {vdd} 14.8505u 0
+ 24.85u 0 24.8505u {vdd} 25.05u {vdd} 25.0505u 0
+ 40.55u 0 40.5505u {vdd} 40.75u {vdd} 40.7505u 0)
Rst st_src st_int 300
XCw_st st_int 0 cparasitic c=20f
Ipd0 pd0 0 pwl(0 12n 3.35u 12n 3.351u 7.3n 8.05u 7.3n 8.051u 4.441n
+ 14.75u 4.441n 14.751u 2.702n 24.95u 2.702n 24.951u 1.644n 40.65u 1.644n 40.651u 1.0n)
Cpd0 pd0 0 10f

* STILL BUS AND IDLE READOUT
Vlow low 0 0
Vhigh high 0 {vdd}
Xpix0 pd0 vc vref vbn st_int low high low high low high low high low low
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 vdd 0 pixel
Rbl0 bl0 high 10k
Rbl1 bl1 high 10k
Rbl2 bl2 high 10k
Rbl3 bl3 high 10k
Rbl4 bl4 high 10k
Rbl5 bl5 high 10k
Rbl6 bl6 high 10k
Rbl7 bl7 high 10k

.save v(half) v(st_int) v(xpix0.q) v(xpix0.trip) v(pd0)

.control
* A 20 ns step gave trip times within 0.31 ns of a 10 ns step on five samples, and a sigma/mean
* over 30 of 0.0064646 against 0.0064639, with a fifth less CPU.
tran 20n 65.8u
let current = vector(6)
let current[0] = 12n
let current[1] = 7.3n
let current[2] = 4.441n
let current[3] = 2.702n
let current[4] = 1.644n
let current[5] = 1.0n
let releases = vector(6)
foreach frame 1 2 3 4 5 6
  meas tran t_start when v(st_int)=v(half) fall=$frame
  meas tran t_trip when v(xpix0.q)=v(half) rise=1 td=$&t_start
  let k = $frame - 1
  let i_pd = current[k]
  let t_conv = t_trip - t_start
  echo "trip $&i_pd $&t_conv"
  let releases[k] = t_start
end
set latches = ( 0 )
set frames = ( 1 2 3 4 5 6 )
.endc

.include benches/trip_check.spice
.end
