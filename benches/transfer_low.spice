transfer of the low range
* Six log-spaced currents in the low range and its dark-end pixel, one frame. The bus is held still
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
Ipd_l0 pd_l0 0 1n
Cpd_l0 pd_l0 0 10f
Xpix_l0 pd_l0 vc vref vbn st_int low low high low high low high low high low
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 vdd 0 pixel
Ipd_l1 pd_l1 0 1.644n
Cpd_l1 pd_l1 0 10f
Xpix_l1 pd_l1 vc vref vbn st_int low low high low high low high low high low
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 vdd 0 pixel
Ipd_l2 pd_l2 0 2.702n
Cpd_l2 pd_l2 0 10f
Xpix_l2 pd_l2 vc vref vbn st_int low low high low high low high low high low
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 vdd 0 pixel
Ipd_l3 pd_l3 0 4.441n
Cpd_l3 pd_l3 0 10f
Xpix_l3 pd_l3 vc vref vbn st_int low low high low high low high low high low
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 vdd 0 pixel
Ipd_l4 pd_l4 0 7.3n
Cpd_l4 pd_l4 0 10f
Xpix_l4 pd_l4 vc vref vbn st_int low low high low high low high low high low
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 vdd 0 pixel
Ipd_l5 pd_l5 0 12n
Cpd_l5 pd_l5 0 10f
Xpix_l5 pd_l5 vc vref vbn st_int low low high low high low high low high low
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 vdd 0 pixel

* DARK-END PIXEL
* Its node is raised to 55 fF by a bench capacitor, sized after a short first run measures the node
* capacitance at this corner on the 12 nA pixel.
Ipd_dl pd_dl 0 1n
Cpd_dl pd_dl 0 10f
Cx_dl pd_dl 0 5f
Xpix_dl pd_dl vc vref vbn st_int low low high low high low high low high low
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 vdd 0 pixel

.save v(half) v(st_int) v(vc) v(vref)
+ v(xpix_l0.q) v(xpix_l1.q) v(xpix_l2.q) v(xpix_l3.q) v(xpix_l4.q) v(xpix_l5.q) v(xpix_dl.q)
+ v(xpix_l0.trip) v(xpix_l1.trip) v(xpix_l2.trip) v(xpix_l3.trip) v(xpix_l4.trip) v(xpix_l5.trip) v(xpix_dl.trip)
+ v(pd_l0) v(pd_l1) v(pd_l2) v(pd_l3) v(pd_l4) v(pd_l5) v(pd_dl)

.control
* NODE CAPACITANCE AT THIS CORNER
* Only the sizing pixel is lit, and the run stops once its node has crossed Vref.
foreach p l0 l1 l2 l3 l4 dl
  let i_{$p} = @ipd_{$p}[dc]
  alter ipd_{$p} = 0
end
stop when v(pd_l5) < v(vref)
tran 10n 5u
meas tran t_top when v(pd_l5)=v(vc) fall=1
meas tran t_bottom when v(pd_l5)=v(vref) fall=1
meas tran v_swing find v(vc) at=1u
meas tran v_ref find v(vref) at=1u
let c_low = 12n*(t_bottom - t_top)/(v_swing - v_ref)
let c_low_ff = c_low*1e15
print c_low_ff
let c_extra = 55f - c_low
alter cx_dl = c_extra

* ONE FRAME, EVERY PIXEL LIT
delete all
foreach p l0 l1 l2 l3 l4 dl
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
foreach p l0 l1 l2 l3 l4 l5 dl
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
echo "point low 1e-9 $&code_l0"
echo "point low 1.644e-9 $&code_l1"
echo "point low 2.702e-9 $&code_l2"
echo "point low 4.441e-9 $&code_l3"
echo "point low 7.3e-9 $&code_l4"
echo "point low 12e-9 $&code_l5"
let dark_code_low = code_dl
print dark_code_low
set latches = ( _l0 _l1 _l2 _l3 _l4 _l5 _dl )
set frames = ( 1 )
let releases = t_start
.endc

.include $ROOT/benches/trip_check.spice
.end
