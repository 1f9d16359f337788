ramps of the extracted pixel for the model
* Three lit pixels in each range give the release time, the charge of the swing and the swing's mean
* leakage, and with them the comparator delay at six slopes. A dark pixel in each range gives the
* release step and the leakage at the top of the swing.
* The currents are not those of the transfer sweep, which the model predicts.

* SUPPLIES AND REFERENCES
Vdd vdd 0 {vdd}
Vvc vc_src 0 {vc}
Rvc vc_src vc 100
Vvref vref_src 0 {vref}
Rvref vref_src vref 100
Ibias vdd ibias 500n
Xbias ibias vbn vdd 0 bias_ref
Bhalf half 0 v=v(vdd)/2
Vlow low 0 0
Vhigh high 0 {vdd}
Rbl0 bl0 high 10k
Rbl1 bl1 high 10k
Rbl2 bl2 high 10k
Rbl3 bl3 high 10k
Rbl4 bl4 high 10k
Rbl5 bl5 high 10k
Rbl6 bl6 high 10k
Rbl7 bl7 high 10k
XCw_vbn vbn 0 cparasitic c=40f

* START OF INTEGRATION, ON A FALLING CLOCK EDGE AT 250 NS
Vst st_src 0 pwl(0 {vdd} 0.25u {vdd} 0.2505u 0)
Rst st_src st_int 300

* LOW RANGE
Ipd_la pd_la 0 1.2n
Cpd_la pd_la 0 10f
Xpix_la pd_la vc vref vbn st_int low low high low high low high low high low
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 vdd 0 pixel
Ipd_lm pd_lm 0 3n
Cpd_lm pd_lm 0 10f
Xpix_lm pd_lm vc vref vbn st_int low low high low high low high low high low
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 vdd 0 pixel
Ipd_lb pd_lb 0 8n
Cpd_lb pd_lb 0 10f
Xpix_lb pd_lb vc vref vbn st_int low low high low high low high low high low
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 vdd 0 pixel
Cpd_ld pd_ld 0 10f
Xpix_ld pd_ld vc vref vbn st_int low low high low high low high low high low
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 vdd 0 pixel

* BRIGHT RANGE
Ipd_ba pd_ba 0 5n
Cpd_ba pd_ba 0 10f
Xpix_ba pd_ba vc vref vbn st_int high low high low high low high low high low
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 vdd 0 pixel
Ipd_bm pd_bm 0 14n
Cpd_bm pd_bm 0 10f
Xpix_bm pd_bm vc vref vbn st_int high low high low high low high low high low
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 vdd 0 pixel
Ipd_bb pd_bb 0 40n
Cpd_bb pd_bb 0 10f
Xpix_bb pd_bb vc vref vbn st_int high low high low high low high low high low
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 vdd 0 pixel
Cpd_bd pd_bd 0 10f
Xpix_bd pd_bd vc vref vbn st_int high low high low high low high low high low
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 vdd 0 pixel

.save v(half) v(st_int) v(vc) v(vref)
+ v(pd_la) v(pd_lm) v(pd_lb) v(pd_ld) v(pd_ba) v(pd_bm) v(pd_bb) v(pd_bd)
+ v(xpix_la.q) v(xpix_lm.q) v(xpix_lb.q) v(xpix_ba.q) v(xpix_bm.q) v(xpix_bb.q)
+ v(xpix_la.trip) v(xpix_lm.trip) v(xpix_lb.trip) v(xpix_ld.trip)
+ v(xpix_ba.trip) v(xpix_bm.trip) v(xpix_bb.trip) v(xpix_bd.trip)
+ v(xpix_ld.q) v(xpix_bd.q) v(xpix_lb.wr) v(xpix_lb.rst_b)

* With the default trtol of 7 a bright pixel's latch set without its comparator at ss_cold, as in
* the transfer decks, so the same trtol=1 is set here.
.options trtol=1

.control
tran 10n 20u
meas tran t_start when v(st_int)=v(half) fall=1
meas tran v_vc find v(vc) at=0.2u
meas tran v_vref find v(vref) at=0.2u
echo "level vc $&v_vc"
echo "level vref $&v_vref"

* LIT PIXELS
* Times run from the fall of st_int, as the code does.
echo "pixel la low 1.2e-9"
echo "pixel lm low 3e-9"
echo "pixel lb low 8e-9"
echo "pixel ba bright 5e-9"
echo "pixel bm bright 14e-9"
echo "pixel bb bright 40e-9"
echo "pixel ld low 0"
echo "pixel bd bright 0"
foreach name la lm lb ba bm bb
  meas tran t_cross when v(pd_{$name})=v(vref) fall=1 td=$&t_start
  meas tran t_trip when v(xpix_{$name}.q)=v(half) rise=1 td=$&t_start
  let cross = t_cross - t_start
  let trip = t_trip - t_start
  echo "ramp $name $&cross $&trip"
end

* DARK PIXELS
let t_early = t_start + 0.3u
let t_late = t_start + 17u
let rest_time = t_early - t_start
foreach name ld bd
  meas tran v_early find v(pd_{$name}) at=$&t_early
  meas tran v_late find v(pd_{$name}) at=$&t_late
  let droop_rate = (v_early - v_late)/(t_late - t_early)
  echo "rest $name $&v_early $&rest_time $&droop_rate"
end

* ONE CONVERSION FOR THE DATASHEET
wrdata conversion.txt v(pd_lb) v(xpix_lb.trip) v(xpix_lb.wr) v(xpix_lb.rst_b) v(st_int)
set latches = ( _la _lm _lb _ld _ba _bm _bb _bd )
set frames = ( 1 )
let releases = t_start
.endc

.include $ROOT/benches/trip_check.spice
.end
