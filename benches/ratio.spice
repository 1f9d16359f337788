range ratio of the pixel alone
* Two pixels in each range, released together on a falling clock edge. The ratio comes from the
* trip times, not from codes, so no count rounds it; the bus and the bit lines are held still.

* SUPPLIES AND REFERENCES
Vdd vdd 0 {vdd}
Vvc vc_src 0 {vc}
Rvc vc_src vc 100
Vvref vref_src 0 {vref}
Rvref vref_src vref 100
Bhalf half 0 v=v(vdd)/2
Vlow low 0 0
Vhigh high 0 {vdd}

* COLUMN BIAS
* The column's bias_ref is not part of the drawn pixel, so its diode and source switch are copied here.
Ibias vdd vbn 500n
XMdiode vbn vbn bias_sw 0 sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMswitch bias_sw vdd 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Cvbn vbn 0 1p

* START OF INTEGRATION
Vst st_src 0 pwl(0 {vdd} 0.25u {vdd} 0.2505u 0)
Rst st_src st_int 300

* PIXELS
* Two currents a range, a factor of 6.7 apart, inside both ranges and clear of the over-range end
Ipd_l0 pd_l0 0 1.5n
Cpd_l0 pd_l0 0 10f
Xpix_l0 pd_l0 vc vref vbn st_int low low high low high low high low high low
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 vdd 0 pixel
Ipd_l1 pd_l1 0 10n
Cpd_l1 pd_l1 0 10f
Xpix_l1 pd_l1 vc vref vbn st_int low low high low high low high low high low
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 vdd 0 pixel
Ipd_b0 pd_b0 0 6n
Cpd_b0 pd_b0 0 10f
Xpix_b0 pd_b0 vc vref vbn st_int high low high low high low high low high low
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 vdd 0 pixel
Ipd_b1 pd_b1 0 40n
Cpd_b1 pd_b1 0 10f
Xpix_b1 pd_b1 vc vref vbn st_int high low high low high low high low high low
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 vdd 0 pixel
Rbl0 bl0 high 10k
Rbl1 bl1 high 10k
Rbl2 bl2 high 10k
Rbl3 bl3 high 10k
Rbl4 bl4 high 10k
Rbl5 bl5 high 10k
Rbl6 bl6 high 10k
Rbl7 bl7 high 10k

.save v(half) v(st_int) v(xpix_l0.q) v(xpix_l1.q) v(xpix_b0.q) v(xpix_b1.q)
+ v(xpix_l0.trip) v(xpix_l1.trip) v(xpix_b0.trip) v(xpix_b1.trip) v(pd_l0) v(pd_l1) v(pd_b0) v(pd_b1)

* Held to a 10 ns step, as the transfer decks are. With 50 ns the deck stopped with "timestep too
* small" (trouble with vc) at 13.34 us at ss, -20 C, 1.08 V with passives bcs.
.control
tran 10n 20u
meas tran t_start when v(st_int)=v(half) fall=1
meas tran t_l0 when v(xpix_l0.q)=v(half) rise=1
meas tran t_l1 when v(xpix_l1.q)=v(half) rise=1
meas tran t_b0 when v(xpix_b0.q)=v(half) rise=1
meas tran t_b1 when v(xpix_b1.q)=v(half) rise=1
let trip_l0 = t_l0 - t_start
let trip_l1 = t_l1 - t_start
let trip_b0 = t_b0 - t_start
let trip_b1 = t_b1 - t_start
echo "trip low 1.5e-9 $&trip_l0"
echo "trip low 10e-9 $&trip_l1"
echo "trip bright 6e-9 $&trip_b0"
echo "trip bright 40e-9 $&trip_b1"
set latches = ( _l0 _l1 _b0 _b1 )
set frames = ( 1 )
let releases = t_start
.endc

.include benches/trip_check.spice
.end
