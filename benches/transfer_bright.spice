transfer of the bright range
* Six log-spaced currents in the bright range and its dark-end pixel, one frame. The bus is held still
* and each code is taken from the trip time by the counter's own rule: a pixel that trips between
* the rising clock edges k and k+1 after the start stores Gray(k).

* A rejected time step restarts from its own solution, so a latch can keep the state of a step
* that overran its trip. With the default trtol of 7 latches set without their comparators at
* ss_cold and sf_cold. trtol=1 set none at any corner, for about 45% more time points.
.options trtol=1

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

* SWEEP PIXELS
Ipd_b0 pd_b0 0 4n
Cpd_b0 pd_b0 0 10f
Xpix_b0 pd_b0 vc vref vbn st_int high low high low high low high low high low
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 vdd 0 pixel
Ipd_b1 pd_b1 0 6.629n
Cpd_b1 pd_b1 0 10f
Xpix_b1 pd_b1 vc vref vbn st_int high low high low high low high low high low
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 vdd 0 pixel
Ipd_b2 pd_b2 0 10.99n
Cpd_b2 pd_b2 0 10f
Xpix_b2 pd_b2 vc vref vbn st_int high low high low high low high low high low
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 vdd 0 pixel
Ipd_b3 pd_b3 0 18.21n
Cpd_b3 pd_b3 0 10f
Xpix_b3 pd_b3 vc vref vbn st_int high low high low high low high low high low
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 vdd 0 pixel
Ipd_b4 pd_b4 0 30.17n
Cpd_b4 pd_b4 0 10f
Xpix_b4 pd_b4 vc vref vbn st_int high low high low high low high low high low
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 vdd 0 pixel
Ipd_b5 pd_b5 0 50n
Cpd_b5 pd_b5 0 10f
Xpix_b5 pd_b5 vc vref vbn st_int high low high low high low high low high low
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 vdd 0 pixel

* DARK-END PIXEL
* Its node is raised to 220 fF by a bench capacitor, sized after a short first run measures the node
* capacitance at this corner on the 18 nA pixel, where the range switch lags the node by only a few mV.
Ipd_db pd_db 0 4n
Cpd_db pd_db 0 10f
Cx_db pd_db 0 20f
Xpix_db pd_db vc vref vbn st_int high low high low high low high low high low
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 vdd 0 pixel

.save v(half) v(st_int) v(vc) v(vref)
+ v(xpix_b0.q) v(xpix_b1.q) v(xpix_b2.q) v(xpix_b3.q) v(xpix_b4.q) v(xpix_b5.q) v(xpix_db.q)
+ v(xpix_b0.trip) v(xpix_b1.trip) v(xpix_b2.trip) v(xpix_b3.trip) v(xpix_b4.trip) v(xpix_b5.trip) v(xpix_db.trip)
+ v(pd_b0) v(pd_b1) v(pd_b2) v(pd_b3) v(pd_b4) v(pd_b5) v(pd_db)

.control
* NODE CAPACITANCE AT THIS CORNER
* Only the sizing pixel is lit, and the run stops once its node has crossed Vref.
foreach p b0 b1 b2 b4 b5 db
  let i_{$p} = @ipd_{$p}[dc]
  alter ipd_{$p} = 0
end
stop when v(pd_b3) < v(vref)
tran 10n 5u
meas tran t_top when v(pd_b3)=v(vc) fall=1
meas tran t_bottom when v(pd_b3)=v(vref) fall=1
meas tran v_swing find v(vc) at=1u
meas tran v_ref find v(vref) at=1u
let c_bright = 18.21n*(t_bottom - t_top)/(v_swing - v_ref)
let c_bright_ff = c_bright*1e15
print c_bright_ff
let c_extra = 220f - c_bright
alter cx_db = c_extra

* ONE FRAME, EVERY PIXEL LIT
delete all
foreach p b0 b1 b2 b4 b5 db
  let i_pd = i_{$p}
  alter ipd_{$p} = $&i_pd
end
* Held to a 10 ns step. With 50 ns the bright-range deck stopped at a trip with "timestep too
* small" (trouble with vbn) at ss, -20 C, 1.08 V with passives bcs: each retry of a rejected step
* starts from the failed Newton iterate of the kit's compiled devices (design failures, the section on
* false latch sets).
tran 10n 26u
rusage traniter tranpoints
meas tran t_start when v(st_int)=v(half) fall=1
foreach p b0 b1 b2 b3 b4 b5 db
  meas tran t_trip when v(xpix_{$p}.q)=v(half) rise=1
  let code = floor((t_trip - t_start + 50n)/100n)
  if code gt 255
    let code = 255
  end
  if code lt 0
    let code = 0
  end
  set pixel = $p
  let t_conv = t_trip - t_start
  echo "code $pixel $&code"
  echo "trip_time $pixel $&t_conv"
  let code_{$p} = code
end
echo "point bright 4e-9 $&code_b0"
echo "point bright 6.629e-9 $&code_b1"
echo "point bright 10.99e-9 $&code_b2"
echo "point bright 18.21e-9 $&code_b3"
echo "point bright 30.17e-9 $&code_b4"
echo "point bright 50e-9 $&code_b5"
let dark_code_bright = code_db
print dark_code_bright
set latches = ( _b0 _b1 _b2 _b3 _b4 _b5 _db )
set frames = ( 1 )
let releases = t_start
.endc

.include $ROOT/benches/trip_check.spice
.end
